"""Link model parameters of one corner"""
from dataclasses import dataclass, field, asdict
import json


@dataclass
class CornerParams:
    corner: str
    vdd: float

    # alignment path: replica rise against ck_p's rise, per code held
    align_codes: list = field(default_factory=list)
    align_early_fraction: list = field(default_factory=list)
    align_phase_ps: list = field(default_factory=list)
    pi_step_ps: float = 500.0 / 128
    replica_sens_ps_per_mv: float = 0.0

    # duty path: even minus odd UI at the pad against the trim code
    duty_codes: list = field(default_factory=list)
    even_minus_odd_ps: list = field(default_factory=list)
    clock_sens_ps_per_mv: float = 0.0

    # driver at the pad
    swing_mvppd: float = 0.0
    edge_2080_ps: float = 0.0
    near_step: list = field(default_factory=list)
    near_step_dt_ps: float = 0.0
    swing_settle_ps: float = 0.0      # swing read over the 40 ps before this time after the edge's 50 % point; 0 for DC

    # sampler
    sampler_offset_mv: float = 0.0

    # where the figures came from (a made-up set says so here)
    note: str = ""

    def to_json(self, path):
        with open(path, "w") as f:
            json.dump(asdict(self), f, indent=1)

    @classmethod
    def from_json(cls, path):
        with open(path) as f:
            return cls(**json.load(f))
