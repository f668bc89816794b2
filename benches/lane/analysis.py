"""Measurements of the lane's waveforms, as the lane bench prints them.

Every figure is taken from the simulated waveforms; an input that cannot give a figure (too few
crossings or bits) raises, so the bench fails instead of printing a number it did not measure.
"""
import numpy as np

UI = 62.5e-12


class MeasureError(Exception):
    pass


def waveform(t, v, what="waveform"):
    """t and v as float arrays, checked: equal lengths, at least two points, finite values and
    time that never runs backwards."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError(f"{what}: missing or ragged ({t.shape} times, {v.shape} values)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{what}: a time or value is not a number")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{what}: time runs backwards")
    return t, v


def crossings(t, v, level=0.0, direction=0):
    """Linear-interpolated times where v crosses level (direction +1 rising, -1 falling)."""
    t, v = waveform(t, v)
    s = v - level
    i = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    if direction > 0:
        i = i[s[i] < 0]
    elif direction < 0:
        i = i[s[i] >= 0]
    frac = s[i] / (s[i] - s[i + 1])
    return t[i] + frac * (t[i + 1] - t[i])


def sample(t, v, times):
    """v at the given times; a time outside the waveform raises instead of holding its end."""
    t, v = waveform(t, v)
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise MeasureError("sample: a time is not a number")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError(f"sample: times {times.min()*1e9:.4f}-{times.max()*1e9:.4f} ns fall "
                           f"outside the waveform's {t[0]*1e9:.4f}-{t[-1]*1e9:.4f} ns")
    return np.interp(times, t, v)


def align(decisions, ref):
    """Rotation of the reference sequence (period len(ref)) that best matches the decisions.
    The polarity is fixed: a transmitter that inverts the data shows as errors."""
    decisions, ref = np.asarray(decisions), np.asarray(ref)
    if not len(decisions) or not len(ref):
        raise MeasureError("align: no decisions or no reference")
    if not (np.isin(decisions, (0, 1)).all() and np.isin(ref, (0, 1)).all()):
        raise MeasureError("align: decisions and reference must be bits (0 or 1)")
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
    ref = np.asarray(ref)
    if len(ref) < 2 or n_ui < 12:
        raise MeasureError(f"eye: {len(ref)} reference bits and {n_ui} UIs are too few")
    t, v = waveform(t, v, "eye")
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
    tc, t_ck_fall = np.asarray(tc, dtype=float), np.asarray(t_ck_fall, dtype=float)
    if len(t_ck_fall) < 4 or len(tc) < 20:
        raise MeasureError("too few clock or data crossings for even/odd")
    if np.any(np.diff(t_ck_fall) <= 0) or not np.all(np.isfinite(tc)):
        raise MeasureError("even/odd: clock falls out of order or a crossing is not a number")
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
    t_trans, t_close = np.asarray(t_trans, dtype=float), np.asarray(t_close, dtype=float)
    if len(t_trans) < 5 or len(t_close) < 5:
        raise MeasureError("too few transitions or closing edges")
    if np.any(np.diff(t_close) <= 0) or not np.all(np.isfinite(t_trans)):
        raise MeasureError("retiming: closing edges out of order or a transition is not a number")
    j = np.searchsorted(t_close, t_trans)
    ok = (j > 0) & (j < len(t_close))
    if not ok.any():
        raise MeasureError("retiming: no transition between two closing edges")
    setup = t_close[j[ok]] - t_trans[ok]
    hold = t_trans[ok] - t_close[j[ok] - 1]
    return float(setup.min()), float(hold.min())


def settled_levels(labels, samples, least=5):
    """Mean of the ones and mean of the zeros in volts, over the bits that follow an equal bit
    (settled), from an eye's labels and its samples at the centre."""
    labels = np.asarray(labels)
    samples = np.asarray(samples, dtype=float)
    if labels.shape != samples.shape or labels.ndim != 1 or not np.isin(labels, (0, 1)).all():
        raise MeasureError("swing: labels and samples missing, ragged or not bits")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("swing: a sample is not a number")
    labels = labels.astype(bool)
    settled = np.r_[False, labels[1:] == labels[:-1]]
    hi, lo = samples[settled & labels], samples[settled & ~labels]
    if len(hi) < least or len(lo) < least:
        raise MeasureError("too few settled bits for the near-end swing")
    return float(hi.mean()), float(lo.mean())


def settled_swing(labels, samples, least=5):
    """Differential swing in volts: settled ones less settled zeros."""
    one, zero = settled_levels(labels, samples, least)
    return one - zero


def glitch_pct(glitch_mv, swing_mvppd):
    """A select glitch as a share of the swing, in percent."""
    if not (np.isfinite(glitch_mv) and np.isfinite(swing_mvppd)) or glitch_mv < 0 \
            or swing_mvppd <= 0:
        raise MeasureError(f"glitch share: {glitch_mv} mV of a {swing_mvppd} mVppd swing")
    return float(glitch_mv / swing_mvppd * 100)


def supply_power(t, powers):
    """Mean power of each supply over the window t (watts), their total, and the energy a bit
    (joules a 62.5 ps UI). powers maps each supply to its delivered power on t."""
    t = np.asarray(t, dtype=float)
    if not powers:
        raise MeasureError("power: no supply given")
    for name, pw in powers.items():
        waveform(t, pw, f"power of {name}")
    span = t[-1] - t[0]
    if span < UI:
        raise MeasureError(f"power: a window of {span*1e12:.1f} ps is shorter than a UI")
    parts = {k: float(np.trapezoid(np.asarray(pw, dtype=float), t)) for k, pw in powers.items()}
    total = sum(parts.values())
    if not total > 0:
        raise MeasureError(f"power: the supplies deliver {total/span*1e3:.3f} mW in all "
                           f"(a current's sign is wrong)")
    return {k: e / span for k, e in parts.items()}, total / span, total / (span / UI)


# ---------------------------------------------------------------- path runs

T8 = 2 * UI


def wrap(x, period=T8):
    """x folded into (-period/2, period/2]."""
    if not (np.isfinite(period) and period > 0) or not np.all(np.isfinite(x)):
        raise MeasureError("wrap: a time is not a number or the period is not positive")
    y = np.mod(np.asarray(x, dtype=float) + period / 2, period) - period / 2
    return np.where(y <= -period / 2, y + period, y)


def replica_phase(t_ck_rise, t_replica_rise):
    """ck_p's rise minus the replica's rise, wrapped to (-62.5, 62.5] ps and averaged on the
    circle over the given replica rises; positive when the replica leads."""
    t_ck_rise = np.asarray(t_ck_rise)
    t_replica_rise = np.asarray(t_replica_rise)
    if len(t_replica_rise) < 1 or len(t_ck_rise) < 2:
        raise MeasureError("no replica or clock rise to phase")
    j = np.clip(np.searchsorted(t_ck_rise, t_replica_rise), 1, len(t_ck_rise) - 1)
    nearest = np.where(np.abs(t_ck_rise[j] - t_replica_rise) < np.abs(t_ck_rise[j - 1] - t_replica_rise),
                       t_ck_rise[j], t_ck_rise[j - 1])
    d = nearest - t_replica_rise
    if np.any(np.abs(d) > T8):
        raise MeasureError("a replica rise has no clock rise within one ck8 period")
    ang = np.angle(np.mean(np.exp(2j * np.pi * d / T8)))
    return float(wrap(ang * T8 / (2 * np.pi)))


def rise_split(t_ck0_rise, t_replica_rise, period=500e-12):
    """The ck180-launched replica rise less the ck0-launched one, less their nominal spacing of
    half a 2 GHz period. The first of the two rises must follow a ck0 rise by less than half a
    period (else it is ck180's), and the second must follow the first within a period."""
    r = np.asarray(t_replica_rise, dtype=float)
    if len(r) != 2:
        raise MeasureError(f"{len(r)} replica rises for a split (want the cycle's 2)")
    ck0 = np.asarray(t_ck0_rise, dtype=float)
    before = ck0[ck0 <= r[0]]
    if not len(before) or r[0] - before[-1] >= period / 2:
        raise MeasureError(f"the replica rise at {r[0]*1e9:.4f} ns is not launched by ck0")
    if not 0 < r[1] - r[0] < period:
        raise MeasureError("the second replica rise does not follow the first within a period")
    return float(r[1] - r[0] - period / 2)


def decisions_after(t, v, t_events, hold, threshold):
    """Logic level of v a time `hold` after each event (1 above threshold)."""
    return (sample(t, v, np.asarray(t_events, dtype=float) + hold) > threshold).astype(int)


def turn_code(codes, early_fraction):
    """Code where the early fraction falls through one half as the code rises (the bbpd's
    early-to-late turn), interpolated between neighbouring codes of the table.

    codes must be consecutive (wrap allowed); the first fall through one half counts."""
    codes = np.asarray(codes, dtype=float)
    f = np.asarray(early_fraction, dtype=float)
    if len(codes) < 2 or len(codes) != len(f):
        raise MeasureError("alignment table too short or ragged")
    steps = np.mod(np.diff(codes), 128)
    if np.any(steps != 1):
        raise MeasureError("alignment table codes are not consecutive")
    for k in range(len(f)):
        if f[k] == 0.5 and 0 < k < len(f) - 1 and f[k - 1] > 0.5 and f[k + 1] < 0.5:
            return float(codes[k] % 128)
    for k in range(len(f) - 1):
        if f[k] > 0.5 >= f[k + 1] or f[k] >= 0.5 > f[k + 1]:
            x = codes[k] + (f[k] - 0.5) / (f[k] - f[k + 1])
            return float(x % 128)
    raise MeasureError("no early-to-late turn in the alignment table")


def code_distance(a, b, turn=128):
    """|a - b| on a circle of `turn` codes."""
    if not (np.isfinite(a) and np.isfinite(b) and turn > 0):
        raise MeasureError(f"code distance: codes {a} and {b} on a turn of {turn}")
    d = np.mod(a - b, turn)
    return float(min(d, turn - d))


def square_wave_duty(t_rise, t_fall):
    """Even UI minus odd UI from one 1010 cycle at the pad, E = 1 and O = 0: the rising crossing
    starts an even UI (ck_p's fall) and the falling crossing an odd UI. Uses the last rising
    crossing that has a falling one and a rising one before it."""
    t_rise, t_fall = np.sort(t_rise), np.sort(t_fall)
    if len(t_rise) < 2 or len(t_fall) < 1:
        raise MeasureError("too few crossings for one even and one odd UI")
    for r2 in t_rise[::-1]:
        f1 = t_fall[t_fall < r2]
        if not len(f1):
            continue
        r1 = t_rise[t_rise < f1[-1]]
        if len(r1):
            even, odd = f1[-1] - r1[-1], r2 - f1[-1]
            if not (0.5 * UI < even < 1.5 * UI and 0.5 * UI < odd < 1.5 * UI):
                raise MeasureError(f"UIs of {even*1e12:.1f} and {odd*1e12:.1f} ps: not a 1010 pattern")
            return float(even - odd)
    raise MeasureError("no rise-fall-rise sequence")


def step_response(t, v, t_from, t_to, dt, length, lead=20e-12, lo_at=-2 * UI + 52e-12,
                  hi_at=4 * UI + 52e-12, settle=40e-12):
    """One rising step of v between t_from and t_to. Its low and high levels are means over the
    `settle` before lo_at and hi_at (times from the 50 % point); the defaults sit in the middle
    of a UI two before and four after the edge, clear of the dips at the mux's select edges.
    Returns the levels, the 20-80 % time, and the step normalised 0 -> 1, sampled every dt from
    `lead` before the 50 % crossing for `length`."""
    m = (t >= t_from) & (t <= t_to)
    tt, vv = t[m], v[m]
    if len(tt) < 10:
        raise MeasureError("no samples in the step's window")

    def level(a, b):
        sel = (tt >= a) & (tt <= b)
        if sel.sum() < 3 or a < tt[0] or b > tt[-1]:
            raise MeasureError("a level window lies outside the step's window")
        return float(np.mean(vv[sel]))

    def mid(lo, hi):
        x = crossings(tt, vv, lo + 0.5 * (hi - lo), +1)
        if len(x) != 1:
            raise MeasureError(f"{len(x)} rising 50 % crossings in the step's window (want 1)")
        return x[0]

    # first the window's ends, then windows placed from the edge
    lo = level(tt[0], tt[0] + settle)
    hi = level(tt[-1] - settle, tt[-1])
    if hi - lo <= 0:
        raise MeasureError("no rising step in the window")
    t50 = mid(lo, hi)
    lo = level(t50 + lo_at - settle, t50 + lo_at)
    hi = level(t50 + hi_at - settle, t50 + hi_at)
    if hi - lo <= 0:
        raise MeasureError("no rising step in the window")
    t50 = mid(lo, hi)
    x20 = crossings(tt[tt <= t50], vv[tt <= t50], lo + 0.2 * (hi - lo), +1)
    x80 = crossings(tt[tt >= t50], vv[tt >= t50], lo + 0.8 * (hi - lo), +1)
    if not len(x20) or not len(x80):
        raise MeasureError("20 % or 80 % point missing")
    ts = t50 - lead + np.arange(int(round(length / dt)) + 1) * dt
    if ts[-1] > tt[-1]:
        raise MeasureError("the step's window is shorter than the response asked for")
    shape = (np.interp(ts, tt, vv) - lo) / (hi - lo)
    return dict(low=lo, high=hi, swing=hi - lo, edge_2080=float(x80[0] - x20[-1]), t50=float(t50),
                shape=shape, settle_at=hi_at)


def drop_resistance(v_before, v_after, current):
    """Output resistance from an operating point before and after a test current is drawn from
    the output (positive current pulls it down, negative pushes it up)."""
    values = np.array([v_before, v_after, current], dtype=float)
    if not np.all(np.isfinite(values)) or current == 0:
        raise MeasureError("output resistance: a voltage or the current is missing")
    r = (v_before - v_after) / current
    if r <= 0:
        raise MeasureError(f"output resistance: the output moved against the current "
                           f"({v_before:.5f} V to {v_after:.5f} V)")
    return float(r)


def edge_1090(t, v, low, high, most=62.5e-12, least=3):
    """Mean 10-90 % rise and 90-10 % fall times of v between levels low and high. Each edge
    must pass from one level to the other within `most`, and each kind needs `least` edges."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if len(t) != len(v) or len(t) < 10 or high <= low:
        raise MeasureError("edges: waveform missing or levels reversed")
    a, b = low + 0.1 * (high - low), low + 0.9 * (high - low)
    times = []
    for start, end in ((crossings(t, v, a, +1), crossings(t, v, b, +1)),
                       (crossings(t, v, b, -1), crossings(t, v, a, -1))):
        j = np.searchsorted(end, start)
        ok = j < len(end)
        span = end[j[ok]] - start[ok]
        span = span[span <= most]
        if len(span) < least:
            raise MeasureError(f"edges: {len(span)} whole edges within {most*1e12:.1f} ps "
                               f"(want {least})")
        times.append(float(span.mean()))
    return times[0], times[1]


def crossing_shift(t_before, t_after, period=T8):
    """Mean shift of crossings after a change against before, folded to one period: each list
    holds crossings of the same kind (the pattern repeats every period)."""
    if len(t_before) < 1 or len(t_after) < 1:
        raise MeasureError("no crossings to compare")
    ref = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(t_before) / period)))
    new = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(t_after) / period)))
    return float(wrap((new - ref) * period / (2 * np.pi), period))


def staircase_offset(levels, decisions):
    """Switching point of a comparator from a staircase that rises and then falls through the
    same levels: the mean of the first flip on the way up and the first on the way down."""
    levels, decisions = np.asarray(levels, float), np.asarray(decisions, int)
    n = len(levels) // 2
    if len(levels) != 2 * n or n < 3 or len(decisions) != len(levels):
        raise MeasureError("staircase must rise and fall through the same levels")
    up_l, up_d, dn_l, dn_d = levels[:n], decisions[:n], levels[n:], decisions[n:]
    if not (np.all(np.diff(up_l) > 0) and np.all(np.diff(dn_l) < 0)):
        raise MeasureError("staircase levels not monotonic")
    if up_d[0] != 0 or up_d[-1] != 1 or dn_d[0] != 1 or dn_d[-1] != 0:
        raise MeasureError("comparator did not switch inside the staircase")
    ku = int(np.argmax(up_d == 1))
    kd = int(np.argmax(dn_d == 0))
    v_up = 0.5 * (up_l[ku - 1] + up_l[ku])
    v_dn = 0.5 * (dn_l[kd - 1] + dn_l[kd])
    return float(0.5 * (v_up + v_dn)), float(v_up - v_dn)


def select_glitch(t, v, t_bit0, labels, t_select, min_run=4, window=50e-12):
    """Largest dip toward zero at the mux's select edges inside runs of at least min_run equal
    bits, in volts: v at the edge less its extreme toward zero over the next `window`. Only
    edges with a whole equal bit on each side count, so data transitions and their ISI do not."""
    labels = np.asarray(labels, bool)
    t_select = np.asarray(t_select)
    worst, edges = 0.0, 0
    k = 0
    while k < len(labels):
        j = k
        while j + 1 < len(labels) and labels[j + 1] == labels[k]:
            j += 1
        if j - k + 1 >= min_run:
            a, b = t_bit0 + (k + 1) * UI, t_bit0 + j * UI
            for te in t_select[(t_select >= a) & (t_select + window <= b)]:
                m = (t >= te) & (t <= te + window)
                if m.sum() < 3:
                    continue
                seg = v[m] if labels[k] else -v[m]
                ref = np.interp(te, t, v) * (1 if labels[k] else -1)
                worst = max(worst, float(ref - seg.min()))
                edges += 1
        k = j + 1
    if edges == 0:
        raise MeasureError(f"no select edge inside a run of {min_run} equal bits")
    return worst, edges


def clocked_duty(ck_rise, ck_fall, pad_rise, pad_fall, t_from, t_to):
    """Even UI minus odd UI at the pad (E = 1, O = 0) over one ck8 cycle inside [t_from, t_to]:
    ck_p's first fall F after t_from launches the even UI's rise at the pad, the next ck_p rise
    the odd UI's fall, the next fall F' (before t_to) the following rise."""
    ck_rise, ck_fall = np.sort(ck_rise), np.sort(ck_fall)
    f = ck_fall[(ck_fall >= t_from) & (ck_fall <= t_to)]
    if len(f) < 2:
        raise MeasureError(f"no whole ck8 cycle in {t_from*1e9:.3f}-{t_to*1e9:.3f} ns")
    r = ck_rise[(ck_rise > f[0]) & (ck_rise < f[1])]
    if len(r) != 1:
        raise MeasureError("ck_p does not rise once between two falls")

    def first_after(x, t):
        x = x[x > t]
        if not len(x) or x[0] - t > UI:
            raise MeasureError(f"no pad crossing within one UI of the clock edge at {t*1e9:.3f} ns")
        return x[0]

    r1 = first_after(np.sort(pad_rise), f[0])
    f1 = first_after(np.sort(pad_fall), r[0])
    r2 = first_after(np.sort(pad_rise), f[1])
    return float((f1 - r1) - (r2 - f1))


def _run_of(codes, code):
    """The consecutive run of codes (no wrap) that holds code, sorted."""
    have = set(codes)
    if code not in have:
        raise MeasureError(f"code {code} is not among the codes held")
    lo = hi = code
    while lo - 1 in have:
        lo -= 1
    while hi + 1 in have:
        hi += 1
    return list(range(lo, hi + 1))


def next_table_code(held, count=5, most=8):
    """The code after those held in the alignment table's sweep, or None when the sweep ends.

    held lists (code, early fraction) in the order held; the last may come from the first rise
    of its judged cycle only. The sweep steps one code at a time, up from its first code, or down
    when the first code reads late, because the turn then lies below it. It ends once `count`
    codes are held with a turn and two codes past it (read late going up, early going down),
    or at `most` codes."""
    if not held:
        raise MeasureError("no code held")
    codes = [int(c) for c, _ in held]
    steps = set(np.diff(codes))
    if len(steps) > 1 or steps - {1, -1}:
        raise MeasureError(f"codes held ({codes}) do not step by one code in one direction")
    if len(codes) >= most:
        return None
    direction = codes[1] - codes[0] if len(codes) > 1 else (-1 if held[0][1] < 0.5 else 1)
    if len(codes) >= count:
        table = sorted(zip(codes, (float(f) for _, f in held)))
        fractions = [f for _, f in table]
        try:
            turn_code([c for c, _ in table], fractions)
            past = sum((f < 0.5) if direction > 0 else (f > 0.5) for f in fractions)
            if past >= 2:
                return None
        except MeasureError:
            pass
    return codes[-1] + direction


def code_changes(t, pins, threshold, merge=30e-12):
    """Changes of a binary code read from its pins' voltages (columns MSB first), as a list of
    (time, code before, code after). Pins that change within `merge` of a change's first pin
    belong to that change."""
    t = np.asarray(t, dtype=float)
    pins = np.asarray(pins, dtype=float)
    if pins.ndim != 2 or pins.shape[0] != len(t) or len(t) < 2 or pins.shape[1] < 1:
        raise MeasureError("code pins: waveform missing or ragged")
    if not np.all(np.isfinite(pins)) or np.any(np.diff(t) <= 0):
        raise MeasureError("code pins: waveform garbled")
    weights = 2 ** np.arange(pins.shape[1] - 1, -1, -1)
    codes = (pins > threshold).astype(int) @ weights
    at = np.nonzero(np.diff(codes))[0] + 1
    changes = []
    k = 0
    while k < len(at):
        j = k
        while j + 1 < len(at) and t[at[j + 1]] - t[at[k]] <= merge:
            j += 1
        changes.append((float(t[at[k]]), int(codes[at[k] - 1]), int(codes[at[j]])))
        k = j + 1
    return changes


def contract_breaks(changes, ck0_rise, window=(80e-12, 410e-12), turn=128):
    """Code changes that break the interpolator's contract, each with its reason: a change of
    more than one code, a change outside the capture window after a ck0 rise, or a code held
    fewer than two ck0 cycles (fewer than two ck0 rises since the change before it, or since
    time zero, where the power-up sets the first code)."""
    ck0 = np.sort(np.asarray(ck0_rise, dtype=float))
    times = [c[0] for c in changes]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("code changes out of order")
    breaks, before = [], 0.0
    for t_change, old, new in changes:
        at = f"{old} to {new} at {t_change*1e9:.3f} ns"
        size = min((new - old) % turn, (old - new) % turn)
        if size != 1:
            breaks.append(f"{at}: {size} codes in one change")
        last = ck0[ck0 < t_change]
        if not len(last) or not window[0] <= t_change - last[-1] <= window[1]:
            after = f"{(t_change - last[-1])*1e12:.0f} ps" if len(last) else "no ck0 rise"
            breaks.append(f"{at}: {after} after ck0, outside its {window[0]*1e12:.0f} to "
                          f"{window[1]*1e12:.0f} ps capture window")
        held = int(np.sum((ck0 > before) & (ck0 < t_change)))
        if held < 2:
            breaks.append(f"{at}: the code before was held {held} ck0 cycles")
        before = t_change
    return breaks


def table_run(entries):
    """The alignment table out of the codes held: the longest run of consecutive codes with an
    early-to-late turn, or without one the run around the last code held. Returns its codes
    and the codes left out, each sorted."""
    if not entries:
        raise MeasureError("no code held")
    runs, seen = [], set()
    for c in entries:
        if c not in seen:
            r = _run_of(entries, c)
            seen.update(r)
            runs.append(r)
    with_turn = []
    for r in runs:
        try:
            turn_code(r, [entries[c][0] for c in r])
            with_turn.append(r)
        except MeasureError:
            pass
    best = max(with_turn, key=len) if with_turn else _run_of(entries, list(entries)[-1])
    return best, sorted(c for c in entries if c not in best)
