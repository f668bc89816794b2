"""Training of tx_core's RTL on the stand-ins (cocotb on Icarus)"""
import dataclasses
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.checks import load  # noqa: E402
from model.plot_training import plot  # noqa: E402
from model.standins import even_minus_odd_ps  # noqa: E402
from model.status import DEAD_OUTPUT, MISSION, PINNED  # noqa: E402
from model.train import (TrainingError, dead_output_figures, dead_output_training,  # noqa: E402
                         lock_time_us, train)

SYNTHETIC = ROOT / "tests" / "cases" / "params_synthetic.json"


@pytest.fixture(autouse=True)
def logic_tools():
    # fail, never skip: the training runs the logic in Icarus
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH, so this test cannot run")
    if not (ROOT / "rtl" / "tx_core.sv").exists():
        pytest.fail("rtl/tx_core.sv is missing, so this test cannot run")


@pytest.fixture(scope="module")
def params():
    # made-up set (its note field says so)
    return load(SYNTHETIC)


@pytest.fixture(scope="module")
def trained(params, tmp_path_factory):
    return train(params, seed=1, run_dir=tmp_path_factory.mktemp("train"))


def test_training_reaches_mission(trained):
    print({k: v for k, v in trained.items() if k != "trace"})
    assert trained["reached"] and trained["status"] & 0x07 == 0x07
    assert 1.0 < trained["lock_time_us"] < 1000.0
    assert trained["count_samples"] % 97 == 0


def test_trained_code_sits_on_the_turn(trained):
    # early at codes 10..12, late at 13 and 14 in the made-up table
    assert trained["pi_code"] in (12, 13)
    assert set(trained["mission_codes"]) <= {11, 12, 13, 14}


def test_duty_ends_on_the_best_code(params, trained):
    best = min(range(17), key=lambda c: abs(even_minus_odd_ps(params, c)))
    assert trained["dcc"] == best == 11
    assert trained["dcc_pin"] == trained["dcc"]


def test_trace_plots(trained, tmp_path):
    path = tmp_path / "trace.png"
    plot(trained, path)
    assert path.stat().st_size > 5000
    t = [x[0] for x in trained["trace"]]
    assert t == sorted(t) and t[-1] > trained["lock_time_us"]


def test_step_limit_raises(params, tmp_path):
    # the bias wait alone takes 1000 word cycles
    with pytest.raises(TrainingError) as failure:
        train(params, seed=1, run_dir=tmp_path, max_word_cycles=1500)
    assert not failure.value.result["halted"]
    with pytest.raises(TrainingError):
        lock_time_us(failure.value.result)


def test_duty_that_cannot_trim_raises(params, tmp_path):
    # a clock buffer whose even-to-odd difference rises with the code walks the trim to a rail
    swapped = dataclasses.replace(params, even_minus_odd_ps=[-x for x in params.even_minus_odd_ps])
    with pytest.raises(TrainingError) as failure:
        train(swapped, seed=1, run_dir=tmp_path, watch_us=50.0)
    print(failure.value)
    r = failure.value.result
    print(f"stopped at {r['stop_us']:.2f} us, watched to {r['watched_us']:.1f} us, "
          f"CPU {r['cpu_s']:.1f} s")
    assert r["halted"] and r["status"] & PINNED and r["dcc_pin"] in (0, 16)
    assert r["stop_us"] < 50 <= r["watched_us"] < 52
    assert lock_time_us(r) == (r["watched_us"], False)


def test_dead_output_ends_in_its_flag(params, tmp_path):
    # no driver swing: the sampler answers its offset's sign whatever is sent
    r = dead_output_training(params, seed=1, run_dir=tmp_path, watch_us=12.0)
    f = dead_output_figures(r)
    print(f"{f}, watched to {r.get('watched_us')} us, CPU {r['cpu_s']:.1f} s")
    assert f["dead_output_flag"] == 1 and f["dead_output_mission"] == 0
    assert r["status"] & DEAD_OUTPUT and not r["status"] & MISSION
    assert f["dead_output_stop_us"] < 12 <= r["watched_us"] < 14


def test_loop_tracks_drift_in_mission(params, tmp_path):
    # 0.25 ps/mV against +-35 mV moves the turn by +-2.2 codes over an 8 us period
    from model.supply import drift_mv
    result = train(params, seed=2, run_dir=tmp_path, mission_word_cycles=8000,
                   drift_period_us=8.0)
    slope = params.pi_step_ps
    worst = 0.0
    for t_us, code, _, status in result["trace"]:
        if status & 0x01:
            t_ps = (t_us + 0.002) * 1e6          # release at 2 ns of the stand-ins' time
            turn = 12.53 + params.replica_sens_ps_per_mv * float(drift_mv(t_ps, 0.7, 5.0, 8.0)) / slope
            worst = max(worst, abs(code - turn))
    codes = sorted(result["mission_codes"])
    print(f"mission codes {codes}, worst distance from the moving turn {worst:.2f} codes")
    assert codes[-1] - codes[0] >= 4
    assert worst <= 2.5
