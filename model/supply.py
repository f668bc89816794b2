"""Supply noise and drift"""
import numpy as np

NOISE_STEP_PS = 20.0
CHUNK = 4096


class SupplyNoise:
    """Seeded uniform noise in mV: a new value every 20 ps, linear between.

    Values come in chunks, each seeded by (seed, chunk index), so a value depends only on its
    time and the seed, never on the order of the calls."""

    def __init__(self, seed, mvpp=20.0, step_ps=NOISE_STEP_PS):
        if step_ps <= 0 or mvpp < 0:
            raise ValueError("noise step must be positive and amplitude not negative")
        self.seed = int(seed)
        self.amp = mvpp / 2
        self.step_ps = step_ps
        self._chunks = {}

    def _points(self, index):
        index = np.asarray(index, dtype=np.int64)
        if np.any(index < 0):
            raise ValueError("supply noise before t = 0")
        chunk, pos = np.divmod(index, CHUNK)
        out = np.empty(index.shape)
        for c in np.unique(chunk):
            if c not in self._chunks:
                rng = np.random.default_rng([self.seed, int(c)])
                self._chunks[c] = rng.uniform(-self.amp, self.amp, CHUNK)
            sel = chunk == c
            out[sel] = self._chunks[c][pos[sel]]
        return out

    def _point(self, i):
        chunk, pos = divmod(i, CHUNK)
        if chunk not in self._chunks:
            self._points(np.array([i]))
        return self._chunks[chunk][pos]

    def mv(self, t_ps):
        """Noise in mV at t_ps (scalar or array)."""
        if np.ndim(t_ps) == 0:
            x = float(t_ps) / self.step_ps
            if x < 0:
                raise ValueError("supply noise before t = 0")
            i = int(x)
            frac = x - i
            return float(self._point(i) * (1 - frac) + self._point(i + 1) * frac)
        x = np.asarray(t_ps, dtype=float) / self.step_ps
        i = np.floor(x).astype(np.int64)
        frac = x - i
        v = self._points(i) * (1 - frac) + self._points(i + 1) * frac
        return v if v.ndim else float(v)


def drift_mv(t_ps, vdd, pct=5.0, period_us=1000.0):
    """Slow supply drift in mV: a sine of +-pct % of vdd, one period in period_us."""
    t_us = np.asarray(t_ps, dtype=float) * 1e-6
    return pct / 100 * vdd * 1e3 * np.sin(2 * np.pi * t_us / period_us)
