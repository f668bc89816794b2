"""Driver edge at the pad"""
import numpy as np

UI_PS = 62.5


class EdgeShape:
    """Normalised near-end step s(tau), 0 before the edge, 1 after, 0.5 at tau = 0 (ps).

    From the measured near_step when there is one, else a linear ramp whose 20-80 % time is
    edge_2080_ps. A measured step is used from its first sample to half a UI after its 50 %
    point and held there: later dips are the output mux's select edges, which come with every
    clock edge whatever the data, and the channel's echoes come from the ac run."""

    def __init__(self, params):
        if params.near_step:
            y = np.asarray(params.near_step, dtype=float)
            t = np.arange(len(y)) * params.near_step_dt_ps

            # cut half a UI after the 50 % point, found twice as the cut moves it
            cut = 20.0 + UI_PS / 2
            for _ in range(2):
                level = np.interp(cut, t, y)
                if not level - y[0] > 0:
                    raise ValueError("near_step does not rise")
                z = (y - y[0]) / (level - y[0])
                t50 = self._crossing(t, z)
                cut = t50 + UI_PS / 2
            if cut > t[-1]:
                raise ValueError("near_step ends before half a UI after its edge")
            level = float(np.interp(cut, t, y))
            keep = t <= cut
            self.tau = np.r_[t[keep], cut] - t50
            self.y = np.r_[z[keep], 1.0]
            self.step = level - y[0]
        else:
            ramp = params.edge_2080_ps / 0.6
            self.tau = np.array([-ramp / 2, ramp / 2])
            self.y = np.array([0.0, 1.0])
            self.step = None

    @staticmethod
    def _crossing(t, z):
        above = np.nonzero(z >= 0.5)[0]
        if len(above) == 0 or above[0] == 0:
            raise ValueError("near_step has no rising 50 % crossing")
        i = above[0]
        return t[i - 1] + (0.5 - z[i - 1]) / (z[i] - z[i - 1]) * (t[i] - t[i - 1])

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


def pad_swing_mvppd(params, shape=None):
    """Differential step at the pad: the measured step's own rise, in units of swing_mvppd
    (near_step is normalised to it), or swing_mvppd when there is no measured step."""
    shape = shape or EdgeShape(params)
    return params.swing_mvppd * (shape.step if shape.step is not None else 1.0)
