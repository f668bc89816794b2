"""Clock and code-bus measurements of the code walk"""
import numpy as np

T2 = 500e-12
TURN = 128


class MeasureError(Exception):
    pass


def _span(rises, start, stop):
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)):
        raise MeasureError("rise times must be a finite list")
    if np.any(np.diff(rises) < 0):
        raise MeasureError("rise times are not in order")
    if not stop > start:
        raise MeasureError(f"empty span {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return rises[(rises >= start) & (rises <= stop)]


def clock_phase(rises, start, stop, period=T2):
    """Phase of a clock's rises in (start, stop) within its period, averaged on the circle."""
    r = _span(rises, start, stop)
    if len(r) < 2:
        raise MeasureError(f"{len(r)} rises from {start * 1e9:.3f} to {stop * 1e9:.3f} ns "
                           "to phase the clock (want 2)")
    angle = np.angle(np.mean(np.exp(2j * np.pi * r / period)))
    return float(np.mod(angle * period / (2 * np.pi), period))


def rise_slots(rises, phase, start, stop, period=T2):
    """Rises expected, lost and extra over (start, stop).

    One rise is expected in each period-wide slot centred on phase + k * period that lies
    wholly inside the span. A slot with no rise counts one lost, and every rise past the first
    in a slot counts one extra."""
    r = _span(rises, start, stop)
    first = int(np.ceil((start - phase) / period + 0.5))
    last = int(np.floor((stop - phase) / period - 0.5))
    if last < first:
        raise MeasureError(f"no whole slot from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    centres = phase + period * np.arange(first, last + 1)
    counts = np.array([np.sum((r >= c - period / 2) & (r < c + period / 2)) for c in centres])
    return len(centres), int(np.sum(counts == 0)), int(np.sum(np.maximum(counts - 1, 0)))


def periods(rises, start, stop):
    """(shortest, longest) time between successive rises in (start, stop)."""
    r = _span(rises, start, stop)
    if len(r) < 2:
        raise MeasureError(f"{len(r)} rises from {start * 1e9:.3f} to {stop * 1e9:.3f} ns "
                           "(want 2 for a period)")
    gaps = np.diff(r)
    return float(gaps.min()), float(gaps.max())


def bus_codes(t, bits, vdd, times):
    """Binary code of bit waveforms (MSB first) at each time, each bit high above vdd / 2."""
    t = np.asarray(t, dtype=float)
    if len(bits) == 0 or any(len(b) != len(t) for b in bits):
        raise MeasureError("code bits missing or not the length of the time axis")
    times = np.asarray(times, dtype=float)
    if len(times) == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("bus read outside the waveform")
    codes = np.zeros(len(times), dtype=int)
    for b in bits:
        codes = 2 * codes + (np.interp(times, t, b) > vdd / 2)
    return codes


def bus_changes(times, codes):
    """The code read first and each change after it, as (time, code) pairs."""
    times, codes = np.asarray(times, dtype=float), np.asarray(codes, dtype=int)
    if len(times) == 0 or len(times) != len(codes):
        raise MeasureError("bus reads missing or ragged")
    keep = np.r_[True, codes[1:] != codes[:-1]]
    return [(float(x), int(c)) for x, c in zip(times[keep], codes[keep])]


def largest_step(codes, turn=TURN):
    """Largest move between successive codes, the short way round the turn (0 for one code)."""
    codes = np.asarray(codes, dtype=int)
    if len(codes) < 2:
        return 0
    moves = np.mod(np.diff(codes), turn)
    return int(np.max(np.minimum(moves, turn - moves)))


def shortest_hold(changes):
    """Shortest time that a code stood between two changes of the bus, from (time, code) pairs
    whose first is the code read first; None with fewer than two changes."""
    times = np.asarray([x for x, _ in changes], dtype=float)
    if len(times) < 3:
        return None
    if np.any(np.diff(times) <= 0):
        raise MeasureError("bus changes are not in order")
    return float(np.diff(times[1:]).min())
