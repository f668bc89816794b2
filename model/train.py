"""Training of tx_core's RTL on the stand-ins"""
import json
import resource
import sys
import time
from dataclasses import asdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.checks import check_params    # noqa: E402
from model.status import DEAD_OUTPUT, FAILED, MISSION    # noqa: E402

RTL = ROOT / "rtl"
SMP_HALF_PS = 1e3 / 0.97 / 2

TOP = f"""`timescale 1ps/1fs
// tx_core on its bench clocks: 2 GHz ck0 and ck180, the 0.97 GHz sampler clock
module train_top (
    input  logic        rst_n, early, smp_q, psel, penable, pwrite,
    input  logic [7:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic [7:0]  d,
    output logic [6:0]  pi_code,
    output logic [4:0]  dcc,
    output logic [8:0]  status,
    output logic        word_clk,
    output logic        ck0,
    output logic        smp_ck
);
    initial begin
        ck0 = 1'b0;
        forever #250 ck0 = ~ck0;
    end
    initial begin
        smp_ck = 1'b0;
        #77;
        forever #({SMP_HALF_PS:.7f}) smp_ck = ~smp_ck;
    end

    tx_core u_core (
        .ck2({{~ck0, ck0}}), .rst_n(rst_n), .word(16'h0000), .word_clk(word_clk),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .early(early), .smp_q(smp_q), .smp_ck(smp_ck),
        .d(d), .pi_code(pi_code), .dcc(dcc), .status(status)
    );
endmodule
"""


class TrainingError(RuntimeError):
    """A training without mission; result holds the run's result when it wrote one."""

    def __init__(self, message, result=None):
        super().__init__(message)
        self.result = result


def lock_time_us(result):
    """(lock time in us, exact) of a training result.

    A training that reached mission gives its time from reset release, exactly. One that stopped
    in tx_core's failure state gives the time it was watched after that without mission, as a
    lower bound. A run stopped at the step limit with no failure flag raises TrainingError, as
    does a result without its fields."""
    try:
        if result["reached"]:
            return float(result["lock_time_us"]), True
        if result["halted"] and result["status"] & FAILED:
            return float(result["watched_us"]), False
    except (KeyError, TypeError) as e:
        raise TrainingError(f"training result lacks {e}") from e
    raise TrainingError(f"no lock time: {result.get('reason', 'no mission')}, run stopped at "
                        f"{result.get('stop_us', float('nan')):.2f} us", result)


def train(params, seed=1, start_code=None, run_dir=None, max_word_cycles=250_000,
          mission_word_cycles=2_000, drift_pct=5.0, drift_period_us=1000.0, watch_us=1100.0,
          swing_scale=1.0):
    """Reset, bias wait, alignment and duty calibration of tx_core's RTL against the stand-ins.

    Returns lock_time_us (reset release to mission), pi_code (the trained code tx_core reports),
    dcc (its code in mission), status and trace [(t_us, pi_code, dcc, status)]. Raises
    TrainingError, with the run's result, when mission is not reached within max_word_cycles.
    A run that ends in tx_core's failure state is watched on, with the stand-ins stopped, until
    watch_us after reset (past the 1 ms lock budget), and its result holds watched_us.
    swing_scale scales the driver's swing that the sampler stand-in sees."""
    from cocotb_tools.runner import get_runner

    check_params(params)
    if run_dir is None:
        from model.link import default_run_dir
        run_dir = default_run_dir(params, "train")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "train_top.sv").write_text(TOP)
    params_path = run_dir / "params.json"
    params_path.write_text(json.dumps(asdict(params)))
    out = run_dir / "train_result.json"
    if out.exists():
        out.unlink()

    # build
    sources = sorted(p for p in RTL.glob("*.sv") if p.name != "tx_cosim.sv")
    sources.append(run_dir / "train_top.sv")
    runner = get_runner("icarus")
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall0 = time.time()
    print(f"training: corner {params.corner}, seed {seed}, building {len(sources)} sources",
          flush=True)
    runner.build(sources=sources, hdl_toplevel="train_top", build_dir=run_dir / "sim_build",
                 always=True, log_file=run_dir / "build.log")

    # run
    env = dict(TRAIN_PARAMS=str(params_path), TRAIN_SEED=str(seed),
               TRAIN_START_CODE="" if start_code is None else str(int(start_code)),
               TRAIN_MAX_WORDS=str(int(max_word_cycles)),
               TRAIN_MISSION_WORDS=str(int(mission_word_cycles)), TRAIN_OUT=str(out),
               TRAIN_WATCH_US=repr(float(watch_us)),
               TRAIN_DRIFT_PCT=repr(float(drift_pct)),
               TRAIN_DRIFT_PERIOD_US=repr(float(drift_period_us)),
               TRAIN_SWING_SCALE=repr(float(swing_scale)),
               PYTHONPATH=str(ROOT))
    runner.test(test_module="model.train_bench", hdl_toplevel="train_top", seed=seed,
                build_dir=run_dir / "sim_build", test_dir=run_dir, extra_env=env,
                results_xml=str(run_dir / "results.xml"), log_file=run_dir / "sim.log")
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)

    # results
    if not out.exists():
        raise TrainingError(f"the training run wrote no result; see {run_dir}/sim.log")
    result = json.loads(out.read_text())
    result.update(cpu_s=cpu_s, corner=params.corner, note=params.note, seed=seed,
                  start_code=start_code, swing_scale=swing_scale,
                  drift_pct=drift_pct, drift_period_us=drift_period_us)
    out.write_text(json.dumps(result))
    for t_us, status in result["events"]:
        print(f"training: {t_us:7.3f} us  status 0x{status:02x}", flush=True)
    print(f"training: {result['sim_us']:.2f} us simulated, {cpu_s:.1f} CPU s, "
          f"{time.time() - wall0:.1f} s", flush=True)
    if not result["reached"]:
        raise TrainingError(result["reason"], result)
    if not result["trained_valid"]:
        raise TrainingError("mission reached but tx_core reports no trained code")
    result["trace"] = [tuple(x) for x in result["trace"]]
    return result


def dead_output_training(params, seed=1, start_code=None, run_dir=None, watch_us=20.0):
    """The training with the driver's swing at zero, as with iref absent. Returns its result
    whether or not it reached mission; dead_output_figures reads it."""
    try:
        return train(params, seed=seed, start_code=start_code, run_dir=run_dir,
                     watch_us=watch_us, swing_scale=0.0)
    except TrainingError as e:
        if e.result is None:
            raise
        return e.result


def dead_output_figures(result):
    """dead_output_flag (status bit 7 set), dead_output_mission (mission reached at any time),
    dead_output_status and dead_output_stop_us (the failure's time after reset, or the lock
    time when mission came instead) of a training result. Raises TrainingError on a result
    without them."""
    try:
        status, reached = result["status"], result["reached"]
        if not isinstance(status, int) or isinstance(status, bool) or status < 0:
            raise TrainingError(f"training status is {status!r}, not a status word")
        if not isinstance(reached, bool):
            raise TrainingError(f"training result says reached = {reached!r}")
        stop = float(result["lock_time_us"] if reached else result["stop_us"])
    except (KeyError, TypeError, ValueError) as e:
        raise TrainingError(f"training result lacks {e}") from e
    return dict(dead_output_flag=int(bool(status & DEAD_OUTPUT)),
                dead_output_mission=int(reached or bool(status & MISSION)),
                dead_output_status=status, dead_output_stop_us=stop)
