"""Parameter checks"""
import math

from model.driver import EdgeShape
from model.params import CornerParams


class ParamsError(ValueError):
    pass


def _numbers(name, values):
    if not isinstance(values, (list, tuple)) or not values:
        raise ParamsError(f"{name} is empty or not a list")
    for v in values:
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
            raise ParamsError(f"{name} holds {v!r}, not a finite number")


def _table(p, codes_name, *value_names, turn=None):
    codes = getattr(p, codes_name)
    _numbers(codes_name, codes)
    steps = [b - a for a, b in zip(codes, codes[1:])]
    if turn:
        steps = [s % turn for s in steps]
    if any(s <= 0 or (turn and s >= turn // 2) for s in steps):
        raise ParamsError(f"{codes_name} is not increasing")
    for name in value_names:
        values = getattr(p, name)
        _numbers(name, values)
        if len(values) != len(codes):
            raise ParamsError(f"{name} has {len(values)} entries for {len(codes)} codes")


def check_params(p):
    """Raise ParamsError unless p is a usable CornerParams."""
    if not isinstance(p, CornerParams):
        raise ParamsError(f"not a CornerParams: {type(p).__name__}")

    # alignment and duty tables
    _table(p, "align_codes", "align_early_fraction", "align_phase_ps", turn=128)
    if any(not 0 <= f <= 1 for f in p.align_early_fraction):
        raise ParamsError("align_early_fraction outside 0..1")
    if any(abs(x) > 62.5 for x in p.align_phase_ps):
        raise ParamsError("align_phase_ps outside (-62.5, 62.5]")
    _table(p, "duty_codes", "even_minus_odd_ps")
    if len(p.duty_codes) < 2:
        raise ParamsError("duty table needs two codes or more")

    # scalars
    scalars = dict(vdd=p.vdd, pi_step_ps=p.pi_step_ps, swing_mvppd=p.swing_mvppd,
                   replica_sens_ps_per_mv=p.replica_sens_ps_per_mv,
                   clock_sens_ps_per_mv=p.clock_sens_ps_per_mv,
                   edge_2080_ps=p.edge_2080_ps, sampler_offset_mv=p.sampler_offset_mv,
                   swing_settle_ps=p.swing_settle_ps)
    for name, v in scalars.items():
        _numbers(name, [v])
    for name in ("vdd", "pi_step_ps", "swing_mvppd"):
        if scalars[name] <= 0:
            raise ParamsError(f"{name} must be positive")
    if p.swing_settle_ps != 0 and not 40 <= p.swing_settle_ps <= 10000:
        raise ParamsError("swing_settle_ps must be 0 (DC) or 40 ps to 10 ns")

    # driver edge
    if p.near_step:
        _numbers("near_step", p.near_step)
        if not p.near_step_dt_ps > 0:
            raise ParamsError("near_step given without a positive near_step_dt_ps")
        if p.near_step_dt_ps * (len(p.near_step) - 1) < 250:
            raise ParamsError("near_step shorter than 250 ps")
        if abs(p.near_step[0]) > 0.5 or abs(p.near_step[-1] - 1) > 0.2:
            raise ParamsError("near_step is not normalised 0 to 1")
        try:
            EdgeShape(p)
        except ValueError as e:
            raise ParamsError(str(e)) from e
    elif not p.edge_2080_ps > 0:
        raise ParamsError("neither near_step nor a positive edge_2080_ps")
    return p


def load(path):
    """CornerParams from a JSON file, checked."""
    try:
        p = CornerParams.from_json(path)
    except TypeError as e:
        raise ParamsError(f"{path}: {e}") from e
    return check_params(p)
