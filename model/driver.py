"""Driver edge at the pad"""
import numpy as np


class EdgeShape:
    """Normalised near-end step s(tau), 0 before the edge, 1 after, 0.5 at tau = 0 (ps).

    From the measured near_step when there is one, else a linear ramp whose 20-80 % time is
    edge_2080_ps."""

    def __init__(self, params):
        if params.near_step:
            y = np.asarray(params.near_step, dtype=float)
            t = np.arange(len(y)) * params.near_step_dt_ps
            above = np.nonzero(y >= 0.5)[0]
            if len(above) == 0 or above[0] == 0:
                raise ValueError("near_step has no rising 50 % crossing")
            i = above[0]
            t50 = t[i - 1] + (0.5 - y[i - 1]) / (y[i] - y[i - 1]) * (t[i] - t[i - 1])
            self.tau = t - t50
            self.y = y
        else:
            ramp = params.edge_2080_ps / 0.6
            self.tau = np.array([-ramp / 2, ramp / 2])
            self.y = np.array([0.0, 1.0])

    @property
    def span_ps(self):
        return float(self.tau[0]), float(self.tau[-1])

    def __call__(self, tau_ps):
        if np.ndim(tau_ps) == 0:
            if tau_ps <= self.tau[0]:
                return float(self.y[0])
            if tau_ps >= self.tau[-1]:
                return float(self.y[-1])
        return np.interp(tau_ps, self.tau, self.y)
