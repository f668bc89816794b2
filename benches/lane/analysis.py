"""Measurements of the lane's waveforms, as the lane bench prints them.

Every figure is taken from the simulated waveforms; an input that cannot give a figure (too few
crossings or bits) raises, so the bench fails instead of printing a number it did not measure.
"""
import numpy as np

UI = 62.5e-12


class MeasureError(Exception):
    pass


def crossings(t, v, level=0.0, direction=0):
    """Linear-interpolated times where v crosses level (direction +1 rising, -1 falling)."""
    s = v - level
    i = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    if direction > 0:
        i = i[s[i] < 0]
    elif direction < 0:
        i = i[s[i] >= 0]
    frac = s[i] / (s[i] - s[i + 1])
    return t[i] + frac * (t[i + 1] - t[i])


def sample(t, v, times):
    return np.interp(times, t, v)


def align(decisions, ref):
    """Rotation of the reference sequence (period len(ref)) that best matches the decisions.
    The polarity is fixed: a transmitter that inverts the data shows as errors."""
    n = len(ref)
    best = None
    for off in range(n):
        lab = ref[(np.arange(len(decisions)) + off) % n]
        err = int(np.sum(lab != decisions))
        if best is None or err < best[1]:
            best = (off, err)
    return best[0]


def eye(t, v, t0, n_ui, ref, step=0.25e-12):
    """Eye of a differential waveform over n_ui unit intervals from t0.

    The data labels come from the reference sequence, rotated to the decisions at the most open
    phase. Height is the best over phases of (lowest one - highest zero); width is the share of
    the UI over which every one lies above 0 V and every zero below (the zero-volt threshold).
    Errors are counted by an ideal slicer at the eye's centre (the middle of the open phases, or
    the phase of greatest height when none is open) against the labels. The scan covers
    n_ui - 1 bits from the first mean crossing after t0."""
    t0_in = t0
    # start the phase scan at the mean zero crossing, so that every phase of the scan lies in
    # the same unit interval and one rotation of the labels holds for all of them
    tc = crossings(t[(t >= t0) & (t <= t0 + n_ui * UI)], v[(t >= t0) & (t <= t0 + n_ui * UI)])
    if len(tc) < 10:
        raise MeasureError(f"only {len(tc)} zero crossings in the eye's window")
    ang = 2 * np.pi * ((tc - t0) % UI) / UI
    t0 = t0 + (np.angle(np.mean(np.exp(1j * ang))) % (2 * np.pi)) * UI / (2 * np.pi)
    n_ui -= 1
    phases = np.arange(0, UI, step)
    k = np.arange(n_ui)
    S = np.array([sample(t, v, t0 + k * UI + p) for p in phases])   # phases x bits
    p_best = int(np.argmax(np.mean(np.abs(S), axis=1)))
    off = align((S[p_best] > 0).astype(int), ref)
    lab = ref[(k + off) % len(ref)].astype(bool)
    if lab.all() or (~lab).all():
        raise MeasureError("labels hold a single level")
    ones_min = S[:, lab].min(axis=1)
    zeros_max = S[:, ~lab].max(axis=1)
    height = ones_min - zeros_max
    is_open = (ones_min > 0) & (zeros_max < 0)
    # the eye is periodic in phase: take the longest open run on the circle
    width_n, centre = 0, int(np.argmax(height))
    if is_open.all():
        width_n = len(phases)
    elif is_open.any():
        start = int(np.argmin(is_open))              # a closed phase to start the scan from
        run, best_run, best_end = 0, 0, 0
        for j in range(1, len(phases) + 1):
            idx = (start + j) % len(phases)
            run = run + 1 if is_open[idx] else 0
            if run > best_run:
                best_run, best_end = run, idx
        width_n = best_run
        centre = (best_end - best_run // 2) % len(phases)
    errors = int(np.sum((S[centre] > 0) != lab))
    return dict(height=float(height.max()), width_ui=width_n * step / UI,
                centre=t0 - t0_in + phases[centre], t0=t0, centre_abs=t0 + phases[centre],
                errors=errors, bits=int(n_ui), offset=off, labels=lab, samples=S[centre],
                phase_best_height=phases[int(np.argmax(height))])


def grid_jitter(tc):
    """Peak-to-peak of crossing times against the best-fit ideal 62.5 ps grid (period fixed by the
    bench clock, phase fitted)."""
    if len(tc) < 20:
        raise MeasureError(f"only {len(tc)} crossings")
    # circular mean of the phase, then residuals in (-UI/2, UI/2]
    ang = 2 * np.pi * (tc % UI) / UI
    phi = np.angle(np.mean(np.exp(1j * ang))) * UI / (2 * np.pi)
    r = (tc - phi + UI / 2) % UI - UI / 2
    r = r - np.mean(r)
    return float(r.max() - r.min()), r


def even_odd(tc, t_ck_fall):
    """Even UI minus odd UI from the near-end crossings. Even UIs are ck8's low time: a crossing
    that starts an even UI follows a fall of ck_p (the clkbuf8 output) by less than half a
    period of ck8. Returns (even - odd in s, counts)."""
    if len(t_ck_fall) < 4 or len(tc) < 20:
        raise MeasureError("too few clock or data crossings for even/odd")
    T8 = 2 * UI
    j = np.searchsorted(t_ck_fall, tc) - 1
    ok = j >= 0
    d = (tc[ok] - t_ck_fall[j[ok]]) % T8          # delay after the last ck_p fall
    ev = d[d < UI]
    od = d[d >= UI]
    if len(ev) < 5 or len(od) < 5:
        raise MeasureError("too few even or odd crossings")
    # even UI = odd start - even start; odd UI = next even start - odd start
    diff = 2 * (np.mean(od) - np.mean(ev) - UI)
    return float(diff), (len(ev), len(od))


def retiming_margins(t_trans, t_close):
    """Setup side (transition to the next closing edge) and hold side (last closing edge to the
    transition), the smallest over all transitions (design review R1)."""
    if len(t_trans) < 5 or len(t_close) < 5:
        raise MeasureError("too few transitions or closing edges")
    j = np.searchsorted(t_close, t_trans)
    ok = (j > 0) & (j < len(t_close))
    setup = t_close[j[ok]] - t_trans[ok]
    hold = t_trans[ok] - t_close[j[ok] - 1]
    return float(setup.min()), float(hold.min())
