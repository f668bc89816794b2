"""Mismatch bench measures"""
import math

from benches.lane import analysis as an

CODES = 128
T8_PS = an.T8 * 1e12


def bbpd_offset_ps(turn, codes, phase_ps):
    """Replica phase (ck_p's rise minus the replica's rise, ps) at the early-to-late turn,
    interpolated between the two held codes that bracket the turn. A bbpd with no offset turns
    where the replica rise meets ck_p's rise, at 0 ps."""
    if turn is None or not len(codes) or len(codes) != len(phase_ps):
        raise an.MeasureError("no alignment table or no turn to take the bbpd offset from")
    below, above = None, None
    for code, phase in zip(codes, phase_ps):
        d = float(an.wrap(code - turn, CODES))
        if -1.0 <= d <= 0.0 and (below is None or d > below[0]):
            below = (d, float(phase))
        if 0.0 < d <= 1.0 and (above is None or d < above[0]):
            above = (d, float(phase))
    if below is not None and below[0] == 0.0:
        return float(an.wrap(below[1], T8_PS))
    if below is None or above is None:
        raise an.MeasureError(f"the table holds no pair of codes around the turn at {turn:.2f}")

    # interpolate across the 125 ps wrap of the phase
    span = above[0] - below[0]
    step = float(an.wrap(above[1] - below[1], T8_PS))
    return float(an.wrap(below[1] + step * (-below[0]) / span, T8_PS))


def even_minus_odd_at(duty_codes, even_minus_odd_ps, dcc):
    """Even-minus-odd difference (ps) from the duty-path table at one dcc code."""
    codes = list(duty_codes or [])
    if len(codes) != len(even_minus_odd_ps or []):
        raise an.MeasureError("duty-path table missing or ragged")
    if dcc not in codes:
        raise an.MeasureError(f"dcc {dcc} is not in the duty-path table")
    value = float(even_minus_odd_ps[codes.index(dcc)])
    if not math.isfinite(value):
        raise an.MeasureError(f"duty-path table has no number at dcc {dcc}")
    return value


def worst(values):
    """Largest magnitude over the seeds; every seed must have a number."""
    values = list(values)
    if not values:
        raise an.MeasureError("no seed measured")
    if any(v is None or not math.isfinite(v) for v in values):
        raise an.MeasureError("a seed has no number")
    return max(abs(v) for v in values)
