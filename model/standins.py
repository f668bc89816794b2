"""bbpd and sampler stand-ins"""
import math

import numpy as np

from model.checks import check_params
from model.driver import EdgeShape, pad_swing_mvppd
from model.supply import SupplyNoise, drift_mv

UI_PS = 62.5
T8_PS = 125.0
CODES = 128


def wrap_phase(x_ps):
    """Phase wrapped into (-62.5, 62.5] ps, one ck8 period."""
    return T8_PS / 2 - np.mod(T8_PS / 2 - np.asarray(x_ps, dtype=float), T8_PS)


def wrap_code(d):
    """Code difference wrapped into (-64, 64]."""
    return CODES // 2 - np.mod(CODES // 2 - np.asarray(d), CODES)


def even_minus_odd_ps(params, dcc):
    """Even-to-odd UI difference at a trim code, from the duty table (17..31 act as 16)."""
    code = min(max(int(dcc), 0), 16)
    codes = np.asarray(params.duty_codes, dtype=float)
    diff = np.asarray(params.even_minus_odd_ps, dtype=float)

    # extrapolate past the table's ends along its end steps
    if code < codes[0]:
        return float(diff[0] + (code - codes[0]) * (diff[1] - diff[0]) / (codes[1] - codes[0]))
    if code > codes[-1]:
        return float(diff[-1] + (code - codes[-1]) * (diff[-1] - diff[-2]) / (codes[-1] - codes[-2]))
    return float(np.interp(code, codes, diff))


class AlignStandin:
    """Answers `early` as the transistor alignment path would, one decision a 2 GHz cycle."""

    def __init__(self, params, seed, drift_pct=5.0, drift_period_us=1000.0, noise_mvpp=20.0):
        self.params = check_params(params)
        self.seed = seed
        self.noise = SupplyNoise(seed, noise_mvpp)
        self.drift_pct = drift_pct
        self.drift_period_us = drift_period_us
        # unwrap a table that runs through 127 -> 0
        codes = np.asarray(params.align_codes, dtype=float)
        self.codes = codes[0] + np.r_[0, np.cumsum(np.mod(np.diff(codes), CODES))]
        self.phase = np.asarray(params.align_phase_ps, dtype=float)
        self.offset_ps = self._bbpd_offset()
        self._phase_cache = {}

    def _bbpd_offset(self):
        """Replica phase at which the measured early fraction turns through one half.

        A table with no turn gives 0, a bbpd with no offset."""
        frac = np.asarray(self.params.align_early_fraction, dtype=float)
        for k in range(len(frac) - 1):
            if frac[k] >= 0.5 > frac[k + 1]:
                x = (frac[k] - 0.5) / (frac[k] - frac[k + 1])
                return float(self.phase[k] + x * (self.phase[k + 1] - self.phase[k]))
        return 0.0

    def phase_ps(self, code):
        """Settled replica phase at a code: the table inside it, pi_step_ps a code outside."""
        code = int(code) % CODES
        if code not in self._phase_cache:
            self._phase_cache[code] = self._phase(code)
        return self._phase_cache[code]

    def _phase(self, code):
        step = self.params.pi_step_ps
        code = int(code) % CODES
        nearest = int(np.argmin(np.abs(wrap_code(code - self.codes))))
        d = float(wrap_code(code - self.codes[nearest]))
        lo, hi = self.codes[0], self.codes[-1]
        c = self.codes[nearest] + d
        if lo <= c <= hi:
            return float(np.interp(c, self.codes, self.phase))
        end = 0 if c < lo else -1
        return float(wrap_phase(self.phase[end] - step * (c - self.codes[end])))

    def supply_mv(self, t_ns):
        t_ps = t_ns * 1e3
        return (self.noise.mv(t_ps)
                + float(drift_mv(t_ps, self.params.vdd, self.drift_pct, self.drift_period_us)))

    def early(self, code, t_ns):
        shift = self.params.replica_sens_ps_per_mv * self.supply_mv(t_ns)
        x = self.phase_ps(code) + shift - self.offset_ps
        return int(T8_PS / 2 - (T8_PS / 2 - x) % T8_PS > 0)


class SamplerStandin:
    """Answers `smp_q` from the bits sent, as the transistor sampler at the pad would.

    The even and odd UI boundaries move apart by the trim code's even-to-odd difference, each
    edge moves with the supply noise through the clock path's sensitivity, and the sampler
    decides against its offset on the driver's own edge shape. swing_scale scales the driver's
    swing (0 is a driver with no tail current, as with iref absent)."""

    def __init__(self, params, seed, drift_pct=5.0, drift_period_us=1000.0, noise_mvpp=20.0,
                 dcc=8, swing_scale=1.0):
        if not (isinstance(swing_scale, (int, float)) and math.isfinite(swing_scale)
                and swing_scale >= 0):
            raise ValueError(f"swing_scale must be a finite number >= 0, not {swing_scale!r}")
        self.params = check_params(params)
        self.seed = seed
        self.noise = SupplyNoise(seed, noise_mvpp)
        self.drift_pct = drift_pct
        self.drift_period_us = drift_period_us
        self.edge = EdgeShape(params)
        self.swing = pad_swing_mvppd(params, self.edge) * swing_scale
        self.dcc = dcc
        pre, post = self.edge.span_ps
        self.reach = (int(math.ceil(-pre / UI_PS)) + 1, int(math.ceil(post / UI_PS)) + 1)

    def edge_ps(self, n):
        """Time of the boundary that starts UI n."""
        if np.ndim(n):
            return np.array([self.edge_ps(k) for k in np.asarray(n)])
        quarter = even_minus_odd_ps(self.params, self.dcc) / 4
        t = n * UI_PS
        supply = self.noise.mv(max(t, 0.0)) + float(drift_mv(
            t, self.params.vdd, self.drift_pct, self.drift_period_us))
        return t + (quarter if n % 2 else -quarter) + self.params.clock_sens_ps_per_mv * supply

    def pad_mv(self, t_ps, bit_at):
        """Differential pad voltage at t_ps from the bits around it."""
        half = self.swing / 2
        n0 = int(math.floor(t_ps / UI_PS))
        first = max(n0 - self.reach[1], 1)
        level = bit_at(first - 1)
        v = (2 * level - 1) * half
        for n in range(first, n0 + self.reach[0] + 1):
            bit = bit_at(n)
            if bit != level:
                v += (2 * bit - 1) * 2 * half * float(self.edge(t_ps - float(self.edge_ps(n))))
                level = bit
        return v

    def decide(self, t_ns, bit_at):
        return int(self.pad_mv(t_ns * 1e3, bit_at) > self.params.sampler_offset_mv)
