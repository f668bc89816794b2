#!/usr/bin/env python3
"""Lane and model benches"""
import argparse
import importlib.util
import json
import os
import resource
import shutil
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

UI = 62.5e-12
T8 = 2 * UI
SEED = 1
DCC_MID = 8
PI_NODES = ["c6", "c5", "c4", "c3", "c2", "c1", "c0"]
DCC_NODES = ["dcc4", "dcc3", "dcc2", "dcc1", "dcc0"]

# lane run: power-up, reset with tx_core built in manual mode, then the compared window
# Release the reset between ck0 rises: ck0 runs from about 0.5 ns after the supply ramp at every
# corner, and a release at 1.5 ns, next to a ck0 rise at ss_hot, started the data a cycle late
# (6.64 ns, room for 126 bits). An earlier release can only start the data earlier.
T_RST = 1.25e-9
# The word domain is released at the second ck0 rise after T_RST and the first bit leaves d
# 750 ps later, so no data reaches the pad before T_RST + 1.25 ns.
T_DATA = 2.0e-9
# 127 compared bits in 12 ns need bit 0 at the pad by 3.56 ns (3.01 ns at tt with one tree)
T_STOP = 12e-9
N_BITS_MAX = 130
N_BITS_MIN = 128         # 127 compared bits
CH_DELAY_MAX = 0.25e-9   # the channel's delay is 157 ps: the far end's window waits this
SMP_MARGIN = 0.05        # V: sampler decisions closer to a crossing than this are not judged
T_SETTLED = 2.0e-9       # lane bbpd decisions and codes are read from here on
# The co-simulated code bus first shows its reset codes one clock-to-output (215 ps) after the
# start, and ck0, which captures them, runs from about 0.5 ns
T_CODES = 0.3e-9
LANE_STEP = 1.5e-9       # progress line every this much simulated time
XTRTOL = 7


def scale_wires(text, block, factor):
    """The netlist text with each Cw_ wire load inside block's own .subckt times factor."""
    out, inside, hits, found = [], False, 0, False
    for line in text.splitlines():
        words = line.split()
        low = [w.lower() for w in words[:2]]
        if low[:1] == [".subckt"] and len(low) > 1 and low[1] == block.lower():
            inside = found = True
        elif low[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower().startswith("cw_"):
            value = words[3] if len(words) > 3 else ""
            if len(words) != 4 or not value.startswith("{") or not value.endswith("}"):
                raise SystemExit(f"{block}: wire load line not of the form "
                                 f"`Cw_name a b {{value}}`: {line}")
            words[3] = f"{{({value[1:-1]})*{factor:g}}}"
            line = " ".join(words)
            hits += 1
        out.append(line)
    if not found:
        raise SystemExit(f"no .subckt {block} in the netlist")
    if hits == 0:
        raise SystemExit(f".subckt {block} has no Cw_ wire load")
    return "\n".join(out) + "\n", hits


def own_folder(env, tag):
    """By hand, a run that differs from the corner's own moves to a folder of its own."""
    if os.environ.get("SIGNOFF_HEADER"):
        return
    run_dir = env.dir.with_name(f"{env.dir.name}_{tag}")
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(env.dir / ".spiceinit", run_dir / ".spiceinit")
    shutil.copy(env.header, run_dir / "header.spice")
    env.header = run_dir / "header.spice"
    env.dir = run_dir


def block_wires(env, specs):
    """Moves the run to its own folder with some blocks' own wire loads scaled, each spec
    BLOCK=FACTOR."""
    from benches.lane import paths
    text, tags = env.netlist.read_text(), []
    for spec in specs:
        block, _, factor = spec.partition("=")
        factor = float(factor or 2)
        text, hits = scale_wires(text, block, factor)
        tags.append(f"{block}_wires{factor:g}")
        paths.progress(f"wire loads: {hits} Cw_ lines of {block} x {factor:g}")
    own_folder(env, "_".join(tags))
    env.netlist = env.dir / f"cells_{'_'.join(tags)}.spice"
    env.netlist.write_text(text)
    paths.progress(f"netlist with scaled wire loads: {env.netlist}")


def check_setup(plot):
    """Python packages and tools, before any simulation."""
    missing = [m for m in ("numpy", "scipy", "cocotb", "cocotb_tools")
               if importlib.util.find_spec(m) is None]
    if plot and importlib.util.find_spec("matplotlib") is None:
        missing.append("matplotlib")
    tools = [t for t in ("ngspice", "iverilog", "vvp") if shutil.which(t) is None]
    if missing or tools:
        msg = []
        if missing:
            msg.append("Python packages missing: " + ", ".join(missing)
                       + " (install them into the Python that runs this script)")
        if tools:
            msg.append("tools not on PATH: " + ", ".join(tools))
        raise SystemExit("lane bench cannot start: " + "; ".join(msg))


def cpu_now():
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def emit(name, value):
    text = f"{value:.4g}" if isinstance(value, float) else f"{value}"
    print(f"{name} = {text}", flush=True)


# ---------------------------------------------------------------- model part

def tree_commit():
    """HEAD of the clone that holds this bench, marked when its files differ from it."""
    root = Path(__file__).resolve().parents[2]
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain",
                                "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (no git clone around the bench)"
    return f"commit {head}" + (" with local changes" if dirty else "")


def corner_params(env, align, duty, smp, command):
    from model.params import CornerParams
    return CornerParams(
        corner=env.corner, vdd=env.vdd,
        align_codes=list(align["codes"]), align_early_fraction=list(align["early"]),
        align_phase_ps=list(align["phase_ps"]),
        replica_sens_ps_per_mv=align["replica_sens_ps_per_mv"],
        duty_codes=list(duty["duty_codes"]), even_minus_odd_ps=list(duty["even_minus_odd_ps"]),
        clock_sens_ps_per_mv=duty["clock_sens_ps_per_mv"],
        swing_mvppd=duty["swing_mvppd"], edge_2080_ps=duty["edge_2080_ps"],
        near_step=list(duty["near_step"]), near_step_dt_ps=duty["near_step_dt_ps"],
        swing_settle_ps=duty["swing_settle_ps"],
        sampler_offset_mv=smp["sampler_offset_mv"],
        note=(f"transistor runs of `{command}` at {env.corner} on {tree_commit()}: "
              f"alignment path {align['sim_ns']:.2f} ns, duty path {duty['sim_ns']:.2f} ns, "
              f"sampler {smp['sim_ns']:.1f} ns"))


def model_part(env, command, jobs):
    from benches.lane import paths
    from benches.common.spice import CPU
    from benches.lane import analysis as an

    # transistor runs: the alignment run starts tx_lane's bias line from the duty run's point
    paths.progress(f"model: transistor runs at {env.corner}")
    cpu0 = cpu_now()
    duty = paths.duty_run(env)
    paths.progress(f"duty: {duty['sim_ns']:.2f} ns simulated, {cpu_now() - cpu0:.0f} CPU s")
    align_run = paths.AlignRun(env, duty["op"])
    try:
        if jobs > 1:
            from concurrent.futures import ThreadPoolExecutor
            with ThreadPoolExecutor(1) as pool:
                fa = pool.submit(align_run.table)
                smp = paths.sampler_run(env, duty["pad_cm_v"])
                align = fa.result()
        else:
            align = align_run.table()
            smp = paths.sampler_run(env, duty["pad_cm_v"])
    finally:
        align_run.close()
    paths.progress(f"alignment: {align['sim_ns']:.2f} ns simulated, {align['cpu_s']:.0f} CPU s")
    runs = {name: sec for name, sec in CPU}
    params = corner_params(env, align, duty, smp, command)
    try:
        turn = an.turn_code(align["codes"], align["early"])
        paths.progress(f"model: table turn at code {turn:.2f}; training on the stand-ins")
    except an.MeasureError as e:
        turn = None
        paths.progress(f"model: no turn in the alignment table ({e}); training on the "
                       "stand-ins, which extend the table by the nominal step")

    # training, from the table's turn so that it dithers inside the table (R28)
    from model.train import TrainingError, train
    from model.link import far_eye
    start_code = training_start(align, turn)
    paths.progress(f"model: training starts at pi_code {start_code}")
    try:
        tr = train(params, seed=SEED, start_code=start_code, run_dir=env.dir / "train")
    except TrainingError as e:
        if not (e.result or {}).get("halted"):
            raise SystemExit(f"training: {e}")
        tr = e.result
        paths.progress(f"model: training stopped without mission ({e})")
    pi_code = dcc = None
    if tr["reached"]:
        pi_code, dcc = int(tr["pi_code"]), int(tr["dcc"])
        paths.progress(f"model: trained pi_code {pi_code}, dcc {dcc}, lock "
                       f"{tr['lock_time_us']:.2f} us, training {tr['cpu_s']:.0f} CPU s")
    eye = None
    if tr["reached"]:
        eye = far_eye(params, pi_code, dcc, SEED, N_BITS_MAX, run_dir=env.dir / "link")
    return dict(params=params, align=align, duty=duty, smp=smp, train=tr, eye=eye, turn=turn,
                pi_code=pi_code, dcc=dcc, runs=runs, start_code=start_code)


def training_start(align, turn):
    """The code that the training starts from: the table's turn rounded, or without a turn the
    middle of the table."""
    import numpy as np
    if turn is not None:
        return int(np.floor(turn + 0.5)) % 128
    codes = list(align["codes"])
    if not codes:
        raise SystemExit("alignment: an empty table leaves the training no start")
    return int(codes[len(codes) // 2]) % 128


def not_judged(align):
    return "alignment: " + "; ".join(f"code {c} not judged ({why})"
                                     for c, why in align["broken"].items())


def align_failures(align):
    """What makes the alignment run fail: codes not judged and code changes that break the
    interpolator's contract."""
    fails = [not_judged(align)] if align["broken"] else []
    fails += [f"alignment: contract broken, {why}" for why in align["contract_breaks"]]
    return fails


def table_entry(m, code):
    """(early fraction, phase ps) of a code from the alignment table, or None."""
    codes = [c % 128 for c in m["align"]["codes"]]
    if code % 128 not in codes:
        return None
    k = codes.index(code % 128)
    return float(m["align"]["early"][k]), float(m["align"]["phase_ps"][k])


def print_model(m):
    from model.train import lock_time_us
    align, duty, tr = m["align"], m["duty"], m["train"]
    lock, exact = lock_time_us(tr)
    emit("lock_time_us", lock)

    # a training that stopped in tx_core's failure state has no trained codes
    if not exact:
        print(f"# lock_time_us is a lower bound: {tr['reason']}, {tr['stop_us']:.3f} us after "
              f"reset, and no mission up to {lock:.1f} us; tx_core leaves that state only on a "
              "retrain write", flush=True)
        emit("lock_time_is_lower_bound", 1)
        emit("training_stop_us", float(tr["stop_us"]))
        emit("training_status", int(tr["status"]))
        emit("training_dcc", int(tr["dcc_pin"]))
    else:
        emit("pi_code", m["pi_code"])
        emit("dcc", m["dcc"])
        emit("model_far_eye_height_mv", float(m["eye"]["height_mv"]))
        emit("model_far_eye_width_ui", float(m["eye"]["width_ui"]))
        emit("model_far_errors", int(m["eye"]["errors"]))
    emit("align_first_code", align["first_code"])
    emit("align_first_phase_ps", float(align["first_phase_ps"]))
    emit("align_first_read_ns", float(align["first_read_ns"]))
    emit("align_estimate_code", float(align["estimate"]))
    emit("align_table_start_code", int(align["table_start_code"]))
    for k, t in enumerate(align["ck0_start_ns"], 1):
        emit(f"align_power_up_{k}_ck0_start_ns", float(t))
    for c, f, p in zip(align["codes"], align["early"], align["phase_ps"]):
        emit(f"align_code_{c % 128}_early_fraction", float(f))
        emit(f"align_code_{c % 128}_phase_ps", float(p))
    for c, x in zip(align["codes"], align["split_ps"]):
        emit(f"align_code_{c % 128}_rise_split_ps", float(x))
    emit("align_rise_split_ps_max", float(align["split_max_ps"]))
    emit("align_codes_not_judged", len(align["broken"]))
    emit("align_code_changes", int(align["code_changes"]))
    emit("align_contract_breaks", len(align["contract_breaks"]))
    if m["turn"] is not None:
        emit("align_turn_code", float(m["turn"]))
    emit("training_start_code", int(m["start_code"]))
    emit("align_estimate_sim_ns", float(align["estimate_sim_ns"]))
    emit("align_table_sim_ns", float(align["table_sim_ns"]))
    emit("align_sim_ns", float(align["sim_ns"]))
    emit("align_cpu_s", float(align["cpu_s"]))
    emit("replica_sens_ps_per_mv", float(align["replica_sens_ps_per_mv"]))
    for c, x in zip(duty["duty_codes"], duty["even_minus_odd_ps"]):
        emit(f"duty_dcc_{c}_even_minus_odd_ps", float(x))

    # trim step and range over codes 0..16, the range on the shorter side of code 8
    eo = dict(zip(duty["duty_codes"], (float(x) for x in duty["even_minus_odd_ps"])))
    emit("duty_trim_max_step_ps", max(abs(eo[c + 1] - eo[c]) for c in range(16)))
    emit("duty_trim_range_ps", min(abs(eo[0] - eo[DCC_MID]), abs(eo[DCC_MID] - eo[16])))
    emit("duty_sim_ns", float(duty["sim_ns"]))
    emit("clock_sens_ps_per_mv", float(duty["clock_sens_ps_per_mv"]))
    emit("duty_swing_mvppd", float(duty["swing_mvppd"]))
    emit("duty_edge_2080_ps", float(duty["edge_2080_ps"]))
    emit("sampler_offset_mv", float(m["smp"]["sampler_offset_mv"]))
    emit("sampler_hysteresis_mv", float(m["smp"]["sampler_hysteresis_mv"]))
    emit("sampler_sim_ns", float(m["smp"]["sim_ns"]))
    emit("training_sim_us", float(m["train"]["sim_us"]))
    emit("training_cpu_s", float(m["train"]["cpu_s"]))


# ---------------------------------------------------------------- lane part

LANE_VECS = ("v(out_p) v(out_n) v(far_p) v(far_n) v(xl.ck_p) v(xl.ck_n) v(xl.e) v(xl.e_b) "
             "v(xl.o) v(xl.o_b) v(xl.r) v(early) i(Vvdda) i(Vvddd) i(Vref_clean) i(Vrx) "
             "v(vdda) v(vddd) v(cks) v(smp_q) "
             + " ".join(f"v({n})" for n in PI_NODES + DCC_NODES))


def lane_supplies(vdd, quiet=False, t_stop=T_STOP):
    """vdda and vddd ramping up from zero, with their seeded noise unless quiet."""
    from benches.lane import paths
    from benches.lane import sources as src
    if quiet:
        return paths.power_up(vdd, t_ramp=paths.T_RAMP)
    return (src.supply("vdda", "vdda", vdd, t_stop, ramp=paths.T_RAMP)
            + src.supply("vddd", "vddd", vdd, t_stop, ramp=paths.T_RAMP))


def lane_deck(env, vvp, duty_op, quiet=False, order=7, t_stop=T_STOP, save=LANE_VECS):
    from benches.lane import paths
    from benches.lane import sources as src
    from benches.cosim import cosim
    vdd = env.vdd
    d = paths.head(env, f"tx_lane, PRBS{order}, {env.corner}", ["tx_lane"])
    d += f".include {ROOT}/benches/channel/channel.sp\n"
    # ngspice cuts trtol from 7 to 1 when XSPICE devices are present; the co-simulation's
    # bridges are its only ones, so the analog lane keeps the trtol of the path runs
    d += f".options xtrtol={XTRTOL}\n"
    d += lane_supplies(vdd, quiet, t_stop)
    d += src.clocks(vdd)
    d += f"Vrst rst_n 0 PWL(0 0 {T_RST:.4e} 0 {T_RST + 20e-12:.4e} {vdd})\n"
    d += cosim.spice_text(vvp, ck0="ck0", ck180="ck180", rst_n="rst_n", early="early",
                          smp_q="smp_q", smp_ck="cks", d=[f"d{i}" for i in range(8)],
                          word_clk="word_clk", pi_code=[f"c{i}" for i in range(7)],
                          dcc=[f"dcc{i}" for i in range(5)])
    d += paths.lane_instance() + src.receiver(vdd)
    d += paths.lane_start(env, vdd, duty_op)
    d += f".tran 0.5p {t_stop:.4e} 0 1p uic\n.save {save}\n.end\n"
    return d


def read_code(t, w, nodes, vdd, times):
    """Binary code on nodes (MSB first) at each time."""
    import numpy as np
    out = []
    for x in times:
        bits = [int(np.interp(x, t, w[f"v({n})"]) > vdd / 2) for n in nodes]
        out.append(int("".join(map(str, bits)), 2))
    return out


def table_gap(lane_even_minus_odd_ps, duty, dcc):
    """The duty table's even-to-odd difference at the trained dcc, which the model trained on,
    and the whole lane's distance from it, both in ps (R27)."""
    from benches.mismatch.measure import even_minus_odd_at
    table = even_minus_odd_at(duty["duty_codes"], duty["even_minus_odd_ps"], dcc)
    return table, abs(float(lane_even_minus_odd_ps) - table)


def lane_figures(t, w, vdd, m, order=7):
    import numpy as np
    from benches.lane import analysis as an
    from benches.cosim.cosim import prbs_bits
    # one whole period of the order sent, which the eye rotates onto the decisions
    ref = np.array(prbs_bits(2 ** order - 1, order), dtype=int)
    f = {}

    # codes that tx_core drove, over the whole run from T_CODES
    times = np.arange(T_CODES, t[-1], T8 * 4)
    pis = read_code(t, w, PI_NODES, vdd, times)
    dccs = read_code(t, w, DCC_NODES, vdd, times)
    f["lane_pi_code_changes"] = int(sum(x != m["pi_code"] for x in pis))
    f["lane_dcc_changes"] = int(sum(x != m["dcc"] for x in dccs))

    # compared window: two UIs after the data's first crossing at the pad, the far end a
    # channel delay later
    vn0 = w["v(out_p)"] - w["v(out_n)"]
    first = an.crossings(t[t > T_DATA], vn0[t > T_DATA], 0.0)
    if len(first) == 0:
        raise an.MeasureError("no data at the pad")
    t_near = first[0] + 2 * UI
    t_far = t_near + CH_DELAY_MAX
    n_bits = min(N_BITS_MAX, int((t[-1] - t_far) / UI) - 1)
    f["data_start_ns"] = first[0] * 1e9
    if n_bits < N_BITS_MIN:
        raise an.MeasureError(f"data started at {first[0]*1e9:.2f} ns: room for {n_bits} bits only")
    m_ = t >= t_near - UI
    tt, W = t[m_], {k: v[m_] for k, v in w.items()}
    vn = W["v(out_p)"] - W["v(out_n)"]
    vf = W["v(far_p)"] - W["v(far_n)"]

    # far end
    far = an.eye(tt, vf, t_far, n_bits, ref)
    f["errors"] = far["errors"]
    f["bits_checked"] = far["bits"]
    f["far_eye_height_mv"] = far["height"] * 1e3
    f["far_eye_width_ui"] = far["width_ui"]

    # near end: swing from bits after an equal bit, glitch in runs of four or more
    near = an.eye(tt, vn, t_near, n_bits, ref)
    lab = near["labels"]
    f["near_swing_mvppd"] = an.settled_swing(lab, near["samples"]) * 1e3
    f["near_eye_height_mv"] = near["height"] * 1e3
    f["near_errors"] = near["errors"]
    ck_edges = an.crossings(tt, W["v(xl.ck_p)"] - W["v(xl.ck_n)"], 0.0)
    glitch, n_edges = an.select_glitch(tt, vn, near["centre_abs"] - UI / 2, lab, ck_edges)
    f["near_glitch_mv"] = glitch * 1e3
    f["near_glitch_pct"] = an.glitch_pct(f["near_glitch_mv"], f["near_swing_mvppd"])
    f["near_glitch_edges"] = n_edges

    # first bit compared at the far end, as it leaves the pad, and the room past the stop
    lag = (far["offset"] - near["offset"]) % len(ref)
    f["first_bit_at_pad_ns"] = (near["t0"] + lag * UI) * 1e9
    f["first_bit_prbs_index"] = far["offset"]
    f["stop_slack_ns"] = (t[-1] - t_far - (N_BITS_MIN + 1) * UI) * 1e9

    # jitter and duty at the logic's dcc
    mt = (tt >= t_near) & (tt <= t_near + n_bits * UI)
    tc = an.crossings(tt[mt], vn[mt], 0.0)
    jit, _ = an.grid_jitter(tc)
    f["near_jitter_pp_ps"] = jit * 1e12
    f["near_crossings"] = len(tc)
    tfall = an.crossings(tt, W["v(xl.ck_p)"] - W["v(xl.ck_n)"], 0.0, -1)
    eo, _ = an.even_odd(tc, tfall)
    f["even_minus_odd_ps"] = eo * 1e12
    f["even_odd_ps"] = abs(eo) * 1e12
    duty = m["duty"]
    f["even_odd_untrimmed_ps"] = abs(duty["even_minus_odd_ps"][duty["duty_codes"].index(DCC_MID)])

    f["duty_table_even_minus_odd_ps"], f["even_odd_table_gap_ps"] = table_gap(
        f["even_minus_odd_ps"], duty, m["dcc"])

    # energy over the compared window: both supplies, iref, and the receiver termination's
    # share of the driver's current
    parts = {"vdda": -W["v(vdda)"] * W["i(Vvdda)"], "vddd": -W["v(vddd)"] * W["i(Vvddd)"],
             "iref": -vdd * W["i(Vref_clean)"], "rx_termination": -vdd * W["i(Vrx)"]}
    powers, total, per_bit = an.supply_power(tt[mt], {k: pw[mt] for k, pw in parts.items()})
    for k, pw in powers.items():
        f[f"power_{k}_mw"] = pw * 1e3
    f["power_mw"] = total * 1e3
    f["energy_pj_per_bit"] = per_bit * 1e12

    # retiming margins (R1): mux transitions against ck_p's fall
    for name in ("e", "o"):
        tr = an.crossings(tt, W[f"v(xl.{name})"] - W[f"v(xl.{name}_b)"], 0.0)
        su, ho = an.retiming_margins(tr, tfall)
        f[f"{name}_setup_margin_ps"] = su * 1e12
        f[f"{name}_hold_margin_ps"] = ho * 1e12

    # transistor sampler against the pad's sign
    tks = an.crossings(tt, W["v(cks)"], vdd / 2, +1)
    vk = np.interp(tks[:-1], tt, vn)
    qk = np.interp(tks[1:] - 20e-12, tt, W["v(smp_q)"]) > vdd / 2
    use = np.abs(vk) >= SMP_MARGIN
    if use.sum() < 3:
        raise an.MeasureError(f"only {use.sum()} sampler decisions away from the crossings")
    f["sampler_decisions"] = int(use.sum())
    f["sampler_mismatches"] = int(np.sum(qk[use] != (vk[use] > 0)))

    # the lane's own bbpd at the trained code, and its replica phase against the table's
    ms = t >= T_SETTLED
    r_rise = an.crossings(t[ms], w["v(xl.r)"][ms], vdd / 2, +1)
    r_rise = r_rise[r_rise < t[-1] - 0.3e-9]
    ck_rise = an.crossings(t[ms], (w["v(xl.ck_p)"] - w["v(xl.ck_n)"])[ms], 0.0, +1)
    if len(r_rise) < 8:
        raise an.MeasureError(f"{len(r_rise)} replica rises in the lane")
    dec = an.decisions_after(t, w["v(early)"], r_rise, 200e-12, vdd / 2)
    f["lane_early_fraction"] = float(dec.mean())
    f["lane_bbpd_decisions"] = len(dec)
    f["lane_replica_phase_ps"] = an.replica_phase(ck_rise, r_rise) * 1e12
    entry = table_entry(m, m["pi_code"])
    if entry is not None:
        f["lane_minus_table_phase_ps"] = f["lane_replica_phase_ps"] - entry[1]
    return f, far, tt, vf


def lane_part(env, m, quiet=False, order=7):
    from benches.lane import paths
    import numpy as np
    from benches.common.spice import Session, read_wrdata
    from benches.cosim import cosim
    vvp = cosim.build(env.dir, manual=(m["pi_code"], m["dcc"]), prbs_order=order)
    deck = env.dir / "lane.sp"
    deck.write_text(lane_deck(env, vvp, m["duty"]["op"], quiet, order))
    paths.progress(f"lane: tx_lane for {T_STOP*1e9:.0f} ns at pi_code {m['pi_code']}, "
                   f"dcc {m['dcc']}, PRBS{order} (tx_core built in manual mode)")
    s = Session(deck, env.dir)
    try:
        for k, t_at in enumerate(np.arange(1, int(T_STOP / LANE_STEP)) * LANE_STEP):
            s.run_to(t_at, first=(k == 0))
            paths.progress(f"lane: {t_at*1e9:.1f} of {T_STOP*1e9:.0f} ns")
        s.finish()
        s.cmd(f"wrdata lane.txt {LANE_VECS}")
    finally:
        s.close()
    t, y = read_wrdata(env.dir / "lane.txt")
    if t[-1] < T_STOP * 0.999:
        raise SystemExit(f"lane: waveform ends at {t[-1]*1e9:.3f} ns")
    w = {n: y[:, i] for i, n in enumerate(LANE_VECS.split())}
    return t, w


def plot_eye(path, tt, vf, far, corner, order=7):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
    t0 = far["centre_abs"] - UI
    for k in range(far["bits"] - 2):
        a = t0 + k * UI
        sel = (tt >= a) & (tt <= a + 2 * UI)
        ax.plot((tt[sel] - a) * 1e12, vf[sel] * 1e3, color="C0", lw=0.4, alpha=0.5)
    ax.set_xlabel("time (ps), centre at 62.5")
    ax.set_ylabel("far-end differential (mV)")
    ax.set_title(f"far-end eye, PRBS{order}, {corner}: {far['height']*1e3:.0f} mV, "
                 f"{far['width_ui']:.2f} UI", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": "benches/lane/lane.py",
                                "Source": f"lane bench at {corner} on {tree_commit()}"})


def summary(m, order=7):
    """What the lane's figures need from the model part, as stored for --replot."""
    return dict(pi_code=m["pi_code"], dcc=m["dcc"], turn=m["turn"], prbs_order=order,
                align={k: m["align"][k] for k in ("codes", "early", "phase_ps")},
                duty={k: m["duty"][k] for k in ("duty_codes", "even_minus_odd_ps")},
                eye={k: float(m["eye"][k]) for k in ("height_mv", "width_ui")})


def lane_checks(f, m):
    """Figures set against the model part's; returns what fails."""
    from benches.lane import analysis as an
    fails = []
    # A closed transistor eye leaves no base for the agreement: it fails as unbounded.
    for name, model, lane in (("height", m["eye"]["height_mv"], f["far_eye_height_mv"]),
                              ("width", m["eye"]["width_ui"], f["far_eye_width_ui"])):
        f[f"model_{name}_err_pct"] = (abs(model - lane) / lane * 100 if lane > 0
                                      else float("inf"))
    if m["turn"] is None:
        fails.append("the alignment table has no early-to-late turn")
    else:
        f["trained_code_distance"] = an.code_distance(m["pi_code"], m["turn"])
    for side, c in (("minus", (m["pi_code"] - 1) % 128), ("plus", (m["pi_code"] + 1) % 128)):
        entry = table_entry(m, c)
        if entry is not None:
            f[f"bbpd_early_code_{side}_1"] = entry[0]
        else:
            fails.append(f"trained code {m['pi_code']}: code {c} is not in the alignment table")
    if f["lane_pi_code_changes"] or f["lane_dcc_changes"]:
        fails.append(f"tx_core drove codes other than pi_code {m['pi_code']}, dcc {m['dcc']} "
                     f"({f['lane_pi_code_changes']} and {f['lane_dcc_changes']} reads differ)")
    return fails


def replot(run_dir, plot):
    from benches.common.spice import read_wrdata
    run_dir = Path(run_dir)
    m = json.loads((run_dir / "model_part.json").read_text())
    vdd = float(next(line.split("=")[1] for line in (run_dir / "header.spice").read_text()
                     .splitlines() if line.startswith(".param vdd=")))
    t, y = read_wrdata(run_dir / "lane.txt")
    w = {n: y[:, i] for i, n in enumerate(LANE_VECS.split())}
    order = m.get("prbs_order", 7)
    f, far, tt, vf = lane_figures(t, w, vdd, m, order)
    fails = lane_checks(f, m)
    for k, v in f.items():
        emit(k, v)
    if plot:
        plot_eye(plot, tt, vf, far, run_dir.name, order)
    if fails:
        raise SystemExit("; ".join(fails))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--bench", choices=("model", "lane"), default="lane")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--at", nargs="*", default=[], help="param=value overrides, e.g. wire_scale=2")
    ap.add_argument("--view", default="blocks", help="blocks or blocks/beh (by hand only)")
    ap.add_argument("--plot", default=None)
    ap.add_argument("--write-params", default=None)
    ap.add_argument("--jobs", type=int, default=1, choices=(1, 2),
                    help="ngspice runs at once for the path runs (2 by hand)")
    ap.add_argument("--block-wires", nargs="+", default=None, metavar="BLOCK=FACTOR",
                    help="scale the Cw_ wire loads inside these subcircuits only, e.g. cmlmux=2")
    ap.add_argument("--quiet-supplies", action="store_true",
                    help="the lane run's vdda and vddd without their noise (by hand only)")
    ap.add_argument("--replot", default=None,
                    help="a lane run folder: measure its stored waveforms again, no simulation")
    ap.add_argument("--prbs", type=int, default=7, choices=(7, 15),
                    help="order tx_core sends from reset and the far end is checked against "
                         "(15 by hand only)")
    a = ap.parse_args()
    check_setup(a.plot)
    from benches.common.spice import Env, CPU
    from benches.lane import analysis as an
    from benches.lane import paths
    if a.replot:
        replot(a.replot, a.plot)
        return

    at = dict(x.split("=", 1) for x in a.at)
    env = Env(a.bench, a.corner, view=a.view, **at)
    if a.block_wires:
        block_wires(env, a.block_wires)
    if a.quiet_supplies:
        own_folder(env, "quiet")
    if a.prbs != 7:
        own_folder(env, f"prbs{a.prbs}")
    command = " ".join(["python3 benches/lane/lane.py"] + sys.argv[1:])
    cpu0 = cpu_now()

    # model part
    m = model_part(env, command, a.jobs)
    print_model(m)

    # Train again with no driver swing (iref absent), which must end in the dead-output flag
    if a.bench == "model":
        from model.train import dead_output_figures, dead_output_training
        dead = dead_output_training(m["params"], SEED, m["train"].get("start_code"),
                                    env.dir / "train_dead")
        for name, value in dead_output_figures(dead).items():
            emit(name, value)
        emit("dead_output_training_cpu_s", float(dead["cpu_s"]))

    locked = m["train"]["reached"]
    if locked:
        (env.dir / "model_part.json").write_text(json.dumps(summary(m, a.prbs)))
    for name, sec in CPU:
        emit(f"cpu_s_{Path(name).stem}", float(sec))
    emit("model_part_cpu_s", cpu_now() - cpu0)
    if a.write_params:
        path = Path(a.write_params)
        path.write_text(json.dumps(asdict(m["params"]), indent=1) + "\n")
        paths.progress(f"parameters written to {path}")

    # an unlocked training is the model bench's result, and leaves the lane no codes to run at
    if a.bench == "model" or not locked:
        emit("cpu_s", cpu_now() - cpu0)
        if align_failures(m["align"]):
            raise SystemExit("; ".join(align_failures(m["align"])))
        if m["turn"] is None:
            raise SystemExit("the alignment table has no early-to-late turn")
        if not locked and a.bench == "lane":
            raise SystemExit("training stopped without mission: no trained codes for tx_lane")
        return

    # lane part
    t, w = lane_part(env, m, a.quiet_supplies, a.prbs)
    try:
        f, far, tt, vf = lane_figures(t, w, env.vdd, m, a.prbs)
    except an.MeasureError as e:
        raise SystemExit(f"lane measure failed: {e}")
    fails = lane_checks(f, m) + align_failures(m["align"])
    for k, v in f.items():
        emit(k, v)
    lane_cpu = [sec for name, sec in CPU if Path(name).stem == "lane"]
    emit("cpu_s_lane", float(lane_cpu[-1]) if lane_cpu else float("nan"))
    emit("cpu_s", cpu_now() - cpu0)
    if a.plot:
        plot_eye(a.plot, tt, vf, far, env.corner, a.prbs)
    if fails:
        raise SystemExit("; ".join(fails))


if __name__ == "__main__":
    main()
