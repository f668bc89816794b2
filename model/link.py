"""Bit-by-bit link model"""
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.cosim.cosim import prbs7_bits             # noqa: E402
from benches.lane import analysis as an                 # noqa: E402
from model import channel                               # noqa: E402
from model.checks import check_params                   # noqa: E402
from model.driver import EdgeShape, pad_swing_mvppd     # noqa: E402
from model.standins import UI_PS, AlignStandin, even_minus_odd_ps   # noqa: E402
from model.supply import SupplyNoise                    # noqa: E402

UI = an.UI
DT_PS = 1e12 / (channel.DF * 100000)     # 0.5 ps: 100000 points over the 50 ns period
EDGE_AT_PS = 100.0                       # where the step's 50 % point sits on its own grid
SPAN_PS = 16000.0                        # an edge's response is held at its last value after this
GRID_PS = 0.25                           # waveform grid, as the lane's eye scan steps
CK_TO_EDGE_PS = UI_PS / 2                # even UIs start this long after a fall of ck_p
FAR_WAIT_PS = 250.0                      # far-end window starts this long after the near end's, as in the lane


def default_run_dir(params, name):
    """The signoff run folder when there is one, else build/model/<corner>/."""
    base = os.environ.get("SIGNOFF_DIR")
    base = Path(base) / "model" if base else ROOT / "build" / "model" / params.corner
    return base / name


class StepResponses:
    """Near-end and far-end responses to one rising edge of the driver, on a grid t_ps from the
    pad's 50 % point; near_dc and far_dc are the settled levels (the last points if not given)."""

    step_at_ps = None      # set when the swing is the measured step's own rise up to this time

    def __init__(self, t_ps, near, far, near_dc=None, far_dc=None):
        self.t_ps, self.near, self.far = (np.asarray(x, dtype=float) for x in (t_ps, near, far))
        self.near_dc = float(self.near[-1] if near_dc is None else near_dc)
        self.far_dc = float(self.far[-1] if far_dc is None else far_dc)
        half = np.nonzero(self.far >= self.far[-1] / 2)[0]
        if not len(half) or self.near_dc <= 0 or self.far_dc <= 0 or self.far[-1] <= 0:
            raise RuntimeError("step response does not settle to a positive level")
        self.far_delay_ps = float(self.t_ps[half[0]])


def lane_responses(params, run_dir):
    """Step responses through the lane's network from an ngspice ac run of the channel.

    The measured pad step is taken as the driver's current into its matched load (its first
    250 ps end before the channel's echo returns); near and far ends are that current through
    the lane's own network, so reflections and channel loss come from the ac run."""
    f, near, far = channel.transfer(run_dir, params.corner)
    n = int(round(1e12 / (channel.DF * DT_PS)))
    t = np.arange(n) * DT_PS - EDGE_AT_PS
    shape = EdgeShape(params)
    x = shape(t)
    spectrum = np.fft.rfft(np.diff(x, prepend=0.0))

    # zero above the ac sweep's top
    h_near = np.zeros(len(spectrum), complex)
    h_far = np.zeros(len(spectrum), complex)
    h_near[:len(near)] = near[:len(spectrum)]
    h_far[:len(far)] = far[:len(spectrum)]
    near_step = np.cumsum(np.fft.irfft(spectrum * h_near, n))
    far_step = np.cumsum(np.fft.irfft(spectrum * h_far, n))
    keep = t <= SPAN_PS
    r = StepResponses(t[keep], near_step[keep], far_step[keep],
                      near_dc=near[0].real, far_dc=far[0].real)
    if shape.step is not None:
        r.step_at_ps = shape.span_ps[1]
    return r


def swing_level(r, settle_ps):
    """Near-end step level where the swing was read: the mean over the 40 ps before settle_ps,
    or DC for 0."""
    if settle_ps == 0:
        return r.near_dc
    window = (r.t_ps > settle_ps - 40.0) & (r.t_ps <= settle_ps)
    if settle_ps > r.t_ps[-1] or window.sum() < 2:
        raise ValueError(f"swing read at {settle_ps} ps lies outside the step response")
    return float(r.near[window].mean())


def edge_times_ps(params, n_bits, dcc, seed, t0_ps=0.0):
    """Start of every UI: ideal ck8 edge, duty term by even/odd UI, supply noise through the
    clock path."""
    n = np.arange(n_bits)
    quarter = even_minus_odd_ps(params, dcc) / 4
    duty = np.where(n % 2 == 0, -quarter, quarter)
    ideal = t0_ps + n * UI_PS
    noise = SupplyNoise(seed).mv(ideal)
    return ideal + duty + params.clock_sens_ps_per_mv * noise


def superpose(bits, edges_ps, step_t_ps, step_v, dc, t_ps, amplitude):
    """Sum of one step response per transition from a settled zero, levels +-amplitude at DC."""
    bits = np.r_[0, np.asarray(bits)]
    edges_ps = np.r_[np.nan, edges_ps]
    v = np.full(len(t_ps), -amplitude * dc)
    dt = t_ps[1] - t_ps[0]
    held = np.zeros(len(t_ps) + 1)
    for k in np.nonzero(np.diff(bits))[0] + 1:
        delta = 2 * amplitude * (1 if bits[k] else -1)
        lo = max(int(math.ceil((edges_ps[k] + step_t_ps[0] - t_ps[0]) / dt)), 0)
        hi = min(int(math.floor((edges_ps[k] + step_t_ps[-1] - t_ps[0]) / dt)) + 1, len(t_ps))
        if lo < len(t_ps):
            v[lo:hi] += delta * np.interp(t_ps[lo:hi] - edges_ps[k], step_t_ps, step_v)
            held[hi] += delta * step_v[-1]
    return v + np.cumsum(held)[:-1]


def far_eye(params, pi_code, dcc, seed, n_bits, run_dir=None, responses=None):
    """Far-end and near-end eye of PRBS7 at the trained codes, measured as the lane measures.

    Returns height_mv, width_ui, errors and bits at the far end; near_swing_mvppd,
    near_jitter_pp_ps and even_odd_ps at the near end; ber_estimate with what it assumes."""
    check_params(params)
    if n_bits < 20:
        raise ValueError("far_eye needs 20 bits or more")
    if responses is None:
        responses = lane_responses(params, run_dir or default_run_dir(params, "eye"))
    r = responses

    # PRBS7 from a settled zero, as the lane starts it
    total = n_bits + int((r.far_delay_ps + FAR_WAIT_PS) / UI_PS) + 12
    pattern = np.array(prbs7_bits(127), dtype=int)
    bits = pattern[np.arange(total) % 127]
    edges = edge_times_ps(params, total, dcc, seed)

    # near and far waveforms
    t_ps = np.arange(-UI_PS, total * UI_PS, GRID_PS)
    if r.step_at_ps is not None:
        amplitude = pad_swing_mvppd(params) / 2 / float(np.interp(r.step_at_ps, r.t_ps, r.near))
    else:
        amplitude = params.swing_mvppd / 2 / swing_level(r, params.swing_settle_ps)
    near = superpose(bits, edges, r.t_ps, r.near, r.near_dc, t_ps, amplitude)
    far = superpose(bits, edges, r.t_ps, r.far, r.far_dc, t_ps, amplitude)
    t = t_ps * 1e-12
    near_v, far_v = near * 1e-3, far * 1e-3

    # far-end eye, from two UIs after the first crossing, as the lane scans it
    first = an.crossings(t, near_v)
    if not len(first):
        raise an.MeasureError("no data at the pad")
    t_near = first[0] + 2 * UI
    t_far = t_near + FAR_WAIT_PS * 1e-12
    eye = an.eye(t, far_v, t_far, n_bits, pattern)

    # near end: settled swing, jitter against the grid, even minus odd
    near_eye = an.eye(t, near_v, t_near, n_bits, pattern)
    lab, s = near_eye["labels"], near_eye["samples"]
    settled = np.r_[False, lab[1:] == lab[:-1]]
    swing = (s[settled & lab].mean() - s[settled & ~lab].mean()) * 1e3
    window = (t >= t_near) & (t <= t_near + n_bits * UI)
    tc = an.crossings(t[window], near_v[window])
    jitter, _ = an.grid_jitter(tc)
    ck_fall = (np.arange(0, total, 2) * UI_PS - CK_TO_EDGE_PS) * 1e-12
    even_odd, _ = an.even_odd(tc, ck_fall)

    # Gaussian estimate at the eye's centre
    ones = eye["samples"][eye["labels"]]
    zeros = eye["samples"][~eye["labels"]]
    spread = ones.std() + zeros.std()
    q = (ones.mean() - zeros.mean()) / spread if spread > 0 else math.inf
    ber = 0.5 * math.erfc(q / math.sqrt(2))

    phase = AlignStandin(params, seed, noise_mvpp=0.0, drift_pct=0.0).phase_ps(pi_code)
    return dict(height_mv=eye["height"] * 1e3, width_ui=eye["width_ui"], errors=eye["errors"],
                bits=eye["bits"], near_swing_mvppd=swing, near_jitter_pp_ps=jitter * 1e12,
                even_odd_ps=even_odd * 1e12, far_delay_ps=r.far_delay_ps,
                retime_phase_ps=phase, ber_estimate=ber, q_factor=q,
                ber_assumes="samples at the far eye's centre taken as two Gaussians (ISI, duty "
                            "and 20 mVpp supply-noise jitter together), extrapolated",
                t=t, far=far_v, near=near_v, centre_abs=eye["centre_abs"])


def main():
    import argparse
    import resource
    from model.checks import load

    def cpu_s():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    ap = argparse.ArgumentParser()
    ap.add_argument("--params", required=True, help="CornerParams JSON")
    ap.add_argument("--pi-code", type=int, required=True)
    ap.add_argument("--dcc", type=int, required=True)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--bits", type=int, default=130)
    ap.add_argument("--run-dir", default=None)
    a = ap.parse_args()

    # eye at the given codes
    params = load(a.params)
    run_dir = a.run_dir or default_run_dir(params, "eye")
    cpu = cpu_s()
    out = far_eye(params, a.pi_code, a.dcc, a.seed, a.bits, run_dir=run_dir)
    for name in ("height_mv", "width_ui", "errors", "bits", "near_swing_mvppd",
                 "near_jitter_pp_ps", "even_odd_ps", "far_delay_ps", "retime_phase_ps"):
        print(f"model_{name} = {out[name]:.4g}")
    print(f"model_ber_estimate = {out['ber_estimate']:.3g}  ({out['ber_assumes']})")
    print(f"model_cpu_s = {cpu_s() - cpu:.2f}  (ngspice ac run included)")


if __name__ == "__main__":
    main()
