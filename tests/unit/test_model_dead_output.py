"""Dead-output figures from a training result"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.status import ALIGNED, DEAD_OUTPUT, DUTY_OK, MISSION, PINNED  # noqa: E402
from model.train import TrainingError, dead_output_figures  # noqa: E402


def result(**kw):
    r = dict(reached=False, halted=True, status=ALIGNED | DEAD_OUTPUT, stop_us=3.41,
             watched_us=20.5)
    r.update(kw)
    return r


def test_flag_without_mission():
    f = dead_output_figures(result())
    print(f)
    assert f == dict(dead_output_flag=1, dead_output_mission=0, dead_output_status=0x82,
                     dead_output_stop_us=pytest.approx(3.41))


def test_mission_instead_of_the_flag():
    f = dead_output_figures(result(reached=True, halted=False, lock_time_us=4.2,
                                   status=MISSION | ALIGNED | DUTY_OK))
    print(f)
    assert f["dead_output_flag"] == 0 and f["dead_output_mission"] == 1
    assert f["dead_output_stop_us"] == pytest.approx(4.2)


def test_other_flags_are_not_the_dead_output():
    # pinned (bit 6) and smp_lost (bit 8) sit either side of bit 7
    for status in (ALIGNED | PINNED, ALIGNED | 0x100, MISSION | ALIGNED | DUTY_OK):
        f = dead_output_figures(result(status=status))
        print(f"status {status:#05x}: {f}")
        assert f["dead_output_flag"] == 0
    assert dead_output_figures(result(status=MISSION | DEAD_OUTPUT))["dead_output_mission"] == 1


@pytest.mark.parametrize("bad", [
    {}, None, result(status=None), result(status="0x82"), result(status=-1),
    result(status=True), result(reached=None), result(reached=1),
    {k: v for k, v in result().items() if k != "stop_us"},
    result(reached=True),
])
def test_missing_or_garbled_result_fails(bad):
    with pytest.raises(TrainingError):
        dead_output_figures(bad)
