"""Lock time from a training result, locked and unlocked"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.status import ALIGNED, MISSION, DUTY_OK, PINNED, DUTY_LATE  # noqa: E402
from model.train import TrainingError, lock_time_us  # noqa: E402


def result(**kw):
    r = dict(reached=True, lock_time_us=5.63, halted=False, status=MISSION | ALIGNED | DUTY_OK,
             reason="", stop_us=7.66)
    r.update(kw)
    return r


def test_locked_gives_its_time_exactly():
    print("locked:", lock_time_us(result()))
    assert lock_time_us(result()) == (pytest.approx(5.63), True)
    assert lock_time_us(result(lock_time_us=11.26)) == (pytest.approx(11.26), True)


def test_failure_state_gives_the_watch_as_a_lower_bound():
    for flag, watched in ((PINNED, 1200.5), (DUTY_LATE, 1201.0)):
        r = result(reached=False, halted=True, status=ALIGNED | flag, stop_us=9.1,
                   watched_us=watched)
        print(f"status 0x{r['status']:02x}:", lock_time_us(r))
        assert lock_time_us(r) == (pytest.approx(watched), False)


def test_step_limit_has_no_figure():
    r = result(reached=False, halted=False, status=ALIGNED, reason="no mission within 1500 word cycles",
               stop_us=1.5)
    with pytest.raises(TrainingError, match="1.50 us"):
        lock_time_us(r)


def test_halted_without_a_failure_flag_fails():
    with pytest.raises(TrainingError):
        lock_time_us(result(reached=False, halted=True, status=ALIGNED, watched_us=1200.0))


def test_missing_or_garbled_result_fails():
    r = result()
    del r["lock_time_us"]
    unwatched = result(reached=False, halted=True, status=ALIGNED | PINNED)
    for bad in (r, unwatched, {}, None, result(reached=False, halted=True, status=None)):
        with pytest.raises(TrainingError):
            lock_time_us(bad)
