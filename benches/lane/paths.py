"""Path runs of the lane bench"""
import os
import time
from pathlib import Path

import numpy as np

from benches.common.spice import CPU, Session, run, run_tran, read_wrdata
from benches.lane import analysis as an
from benches.lane import sources as src

ROOT = Path(__file__).resolve().parents[2]
UI = an.UI
T8 = an.T8
T2 = 4 * T8
PI_STEP = 500e-12 / 128
PI_NODES = ["c6", "c5", "c4", "c3", "c2", "c1", "c0"]
DCC_NODES = ["dcc4", "dcc3", "dcc2", "dcc1", "dcc0"]
DCC_MID = 8

# rshunt: 1 Gohm from every node to ground (under a nanoampere at 0.7 V) gives the nodes behind
# off switches and closed pass gates a DC path, so the operating point converges
OPTIONS = ".options method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 chgtol=1e-16 rshunt=1e9\n"

T_RAMP = 100e-12                # supplies' ramp at power-up

# alignment run: first code, then each stepped code held two 2 GHz cycles, judged on the second
FIRST_CODE = 64
T_ESTIMATE = 2.0e-9
ALTER_AFTER_CK0 = 300e-12       # inside the pi's 80-410 ps capture window, with 70 ps to spare
SETTLE_PS = 1.5                 # replica move a cycle above which the start is called unsettled
JUDGED_CYCLE = 2
HOLD = JUDGED_CYCLE * T2
TABLE_CODES = 4                 # after a 2 ns power-up, four codes end the run within 8 ns
TURN_MARGIN = 1.5               # codes the table must reach beyond its turn on each side
DECISION_DELAY = 200e-12        # early read this long after the replica rise that set it
T_RESERVE = 20e-9               # the deck's stop time, room for further codes after training
FURTHER_MAX = 6                 # codes held after training at most

# duty run: one rising data edge, then 1010 with dcc 0..16, then a vddd step at dcc 8
T_STEP = 0.25e-9
DUTY_HOLD = 2 * T8
DCC_PHASE = 65e-12              # code changes this long after a multiple of 125 ps
SUPPLY_STEP = 0.02
STEP_DT = 1e-12
STEP_LENGTH = 260e-12
DATA_EDGE = 15e-12


def progress(msg):
    print(f"[{time.strftime('%H:%M:%S')}] {msg}", flush=True)


def head(env, title, levels):
    inc = "".join(f".include {ROOT}/top/{lv}.sp\n" for lv in levels)
    return (f"* {title}\n.param res_scale=1 cap_scale=1 wire_scale=1 wire_scale_group=1\n"
            f"{env.includes()}{inc}{OPTIONS}")


def power_up(vdd, names=("vdda", "vddd"), t_ramp=None):
    """Supplies that ramp from 0 in t_ramp: every transient starts from zero (uic), as the code
    flops and latches leave the operating point without a unique answer."""
    t_ramp = t_ramp or T_RAMP
    return "".join(f"V{n} {n} 0 PWL(0 0 {t_ramp:.3e} {vdd})\n" for n in names)


def pi_start(netlist_text, prefix, vdd):
    """Initial conditions near the interpolator's running levels: its mixing nodes at 0.45 vdd,
    and its AC-coupled first-inverter inputs at 0.49 vdd where it has them. From 0 V the 150 fF
    mixing nodes take several ns to centre."""
    if "pi_slice" not in netlist_text:
        return ""
    ics = [f"v({prefix}xpi.{sl}.{m})={0.45 * vdd:.3f}" for sl in ("xsi", "xsq") for m in ("m", "mb")]
    if "Cc_m" in netlist_text:
        ics += [f"v({prefix}xpi.{sl}.{g})={0.49 * vdd:.3f}" for sl in ("xsi", "xsq") for g in ("g", "gb")]
    return ".ic " + " ".join(ics) + "\n"


def op_nodes(path):
    """Node voltages from an ngspice `print all` file."""
    out = {}
    for line in Path(path).read_text().splitlines():
        if "=" not in line:
            continue
        n, v = (x.strip() for x in line.split("=", 1))
        if "#" in n or "(" in n:
            continue
        out[n] = float(v)
    if not out:
        raise SystemExit(f"{path}: no node voltages")
    return out


# ---------------------------------------------------------------- tx_lane, as both runs load it

def lane_instance():
    """tx_lane with the channel and the bench receiver, as the lane run and the alignment run
    both place it."""
    return ("Xl ckin_p ckin_n i_p i_n q_p q_n cks iref c6 c5 c4 c3 c2 c1 c0 "
            "dcc4 dcc3 dcc2 dcc1 dcc0 " + " ".join(f"d{i}" for i in range(8))
            + " out_p out_n ck0 ck180 early smp_q vdda vddd 0 tx_lane\n"
            + "Xch out_p out_n far_p far_n channel\n")


def lane_start(env, vdd, duty_op):
    """Start of a tx_lane transient: the bias line at its operating point from the duty run,
    the interpolator near its running levels, every other node from zero."""
    ics = pi_start(env.netlist.read_text(), "xl.xa.", vdd)
    if "xd.vbn" not in duty_op:
        raise SystemExit("duty path's operating point holds no bias line (xd.vbn)")
    return ics + f".ic v(xl.xd.vbn)={duty_op['xd.vbn']:.5f}\n"


# ---------------------------------------------------------------- alignment run

ALIGN_VECS = "v(xl.r) v(xl.ck_p) v(xl.ck_n) v(early) v(ck0)"


def align_deck(env, first_code, t_stop, duty_op):
    vdd = env.vdd
    d = head(env, f"alignment run on tx_lane, {env.corner}", ["tx_lane"])
    d += f".include {ROOT}/benches/channel/channel.sp\n"
    d += power_up(vdd, names=("vdda", "vddd_ramp"))
    d += "Vstep vddd vddd_ramp DC 0\n"
    d += src.clocks(vdd)
    d += src.held_code("pic", PI_NODES, first_code, vdd)
    d += "".join(f"Vdcc{i} {n} 0 {vdd if (DCC_MID >> (4 - i)) & 1 else 0}\n"
                 for i, n in enumerate(DCC_NODES))
    d += src.data_sources(vdd, t_stop)
    d += lane_instance() + src.receiver(vdd)
    d += lane_start(env, vdd, duty_op)
    d += f".tran 0.5p {t_stop:.4e} 0 1p uic\n.save {ALIGN_VECS}\n.end\n"
    return d


def align_edges(path, vdd):
    t, y = read_wrdata(path)
    r, ckd, early, ck0 = y[:, 0], y[:, 1] - y[:, 2], y[:, 3], y[:, 4]
    return dict(t=t, early=early, r_rise=an.crossings(t, r, vdd / 2, +1),
                ck_rise=an.crossings(t, ckd, 0.0, +1), ck0_rise=an.crossings(t, ck0, vdd / 2, +1))


class RiseCount(SystemExit):
    """A judged cycle without exactly two replica rises."""


def judge_code(e, t_alter, vdd, cycle=JUDGED_CYCLE):
    """Early fraction, replica phase and the split between the cycle's two replica rises
    (ps) of the code altered at t_alter, on the given 2 GHz cycle after its capture (the first
    ck0 rise after the alter)."""
    cap = e["ck0_rise"][e["ck0_rise"] > t_alter]
    if not len(cap):
        raise SystemExit(f"alignment: no ck0 rise after the change at {t_alter*1e9:.3f} ns")
    a, b = cap[0] + (cycle - 1) * T2, cap[0] + cycle * T2
    rises = e["r_rise"][(e["r_rise"] >= a) & (e["r_rise"] < b)]
    if len(rises) != 2:
        raise RiseCount(f"alignment: {len(rises)} replica rises in the judged cycle "
                        f"{a*1e9:.3f}-{b*1e9:.3f} ns (want 2): replica or interpolator not running")
    dec = an.decisions_after(e["t"], e["early"], rises, DECISION_DELAY, vdd / 2)
    return (float(dec.mean()), an.replica_phase(e["ck_rise"], rises) * 1e12,
            an.rise_split(e["ck_rise"], rises) * 1e12)


def session_cpu(session):
    """CPU seconds (user + system) that a live ngspice session has used so far."""
    fields = Path(f"/proc/{session.proc.pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


class AlignRun:
    """The alignment run: tx_lane, loaded and clocked as in the lane run, in one ngspice
    session whose pi code is stepped by alter commands.

    table() powers up at the first code, estimates the turn from the replica's phase, holds
    TABLE_CODES codes around it and measures the replica's supply sensitivity.
    extend() later holds further codes in the same transient (the supply back at its level),
    for a trained code that lands beside the table. close() ends the session."""

    def __init__(self, env, duty_op, first_code=FIRST_CODE):
        self.env, self.vdd, self.first_code = env, env.vdd, first_code
        self.deck = env.dir / "align.sp"
        self.deck.write_text(align_deck(env, first_code, T_RESERVE, duty_op))
        self.session = Session(self.deck, env.dir)
        self.alters = []            # (time, code)
        self.t_now = 0.0
        self.cpu_table = None
        self.entries = {}           # code (not wrapped): (early fraction, phase ps), as held
        self.splits = {}            # code (not wrapped): split of its judged cycle's rises, ps

    def close(self):
        self.session.close()

    def _hold(self, code):
        """Alters the code at the next slot and runs through its judged cycle."""
        s = self.session
        s.run_to(self.t_next)
        for line in src.code_alters("pic", PI_NODES, code % 128, self.vdd):
            s.cmd(line)
        self.alters.append((self.t_next, code))
        progress(f"alignment: code {code % 128} from {self.t_next*1e9:.3f} ns")
        self.t_now = self.t_next + (T2 - ALTER_AFTER_CK0) + JUDGED_CYCLE * T2 + 50e-12
        self.t_next += HOLD
        s.run_to(self.t_now)
        s.cmd(f"wrdata align.txt {ALIGN_VECS}")
        e = align_edges(self.env.dir / "align.txt", self.vdd)
        try:
            frac, phase, self.splits[code] = judge_code(e, self.alters[-1][0], self.vdd)
            return frac, phase
        except RiseCount as err:
            # Hold the code a cycle more and judge that one: after a step of several codes an
            # interpolator that is still settling can put a replica rise on the cycle's edge
            progress(f"{err}; holding code {code % 128} one cycle more")
            self.t_now += T2
            self.t_next += T2
            s.run_to(self.t_now)
            s.cmd(f"wrdata align.txt {ALIGN_VECS}")
            e = align_edges(self.env.dir / "align.txt", self.vdd)
            frac, phase, self.splits[code] = judge_code(e, self.alters[-1][0], self.vdd,
                                                        JUDGED_CYCLE + 1)
            return frac, phase

    def table(self):
        vdd, s = self.vdd, self.session
        progress(f"alignment: power-up at code {self.first_code}")
        s.run_to(T_ESTIMATE, first=True)
        t_up = T_ESTIMATE
        s.cmd(f"wrdata align_partial.txt {ALIGN_VECS}")
        e = align_edges(self.env.dir / "align_partial.txt", vdd)

        # how far the replica still moves a cycle: the table assumes it has settled
        try:
            moves = an.rise_moves(e["ck_rise"], e["r_rise"], t_up, cycles=2) * 1e12
            worst = float(np.max(np.abs(moves)))
            progress(f"alignment: replica moves up to {worst:.2f} ps a cycle at "
                     f"{t_up*1e9:.2f} ns" + ("" if worst <= SETTLE_PS else
                                            f", more than the {SETTLE_PS} ps of a settled start"))
        except an.MeasureError as err:
            worst = float("nan")
            progress(f"alignment: replica's move a cycle not measured at {t_up*1e9:.2f} ns ({err})")
        rises = e["r_rise"][e["r_rise"] > t_up - T2]
        if len(rises) < 2:
            raise SystemExit(f"alignment: {len(rises)} replica rises by {t_up*1e9:.2f} ns")
        phase0 = an.replica_phase(e["ck_rise"], rises)
        estimate = self.first_code + phase0 / PI_STEP
        progress(f"alignment: code {self.first_code} phase {phase0*1e12:+.1f} ps, "
                 f"turn near {estimate:.1f}")
        ck0 = e["ck0_rise"][e["ck0_rise"] <= t_up]
        if not len(ck0):
            raise SystemExit("alignment: no ck0 rise before the estimate")
        self.t_next = ck0[-1] + ALTER_AFTER_CK0
        while self.t_next < t_up + 5e-12:
            self.t_next += T2
        # time the data from ck0, as tx_core launches it
        s.cmd(f"alter Vdshift dc={ck0[-1] % T2 + T2:.6e}")

        # codes around the turn, from the estimate's floor one code at a time: a code held
        # right after a step of several codes is still moving on its judged cycle
        entries = self.entries
        code = int(np.floor(estimate))
        while code is not None and len(entries) < TABLE_CODES:
            entries[code] = self._hold(code)
            progress(f"alignment: code {code % 128} early {entries[code][0]:.2f} "
                     f"phase {entries[code][1]:+.2f} ps, rises split {self.splits[code]:+.2f} ps")
            code = an.next_align_code(entries, TURN_MARGIN)

        # replica's supply sensitivity: vddd up 20 mV at the last code, judged a cycle later
        last = self.alters[-1][1]
        s.cmd(f"alter Vstep dc={SUPPLY_STEP}")
        t_sens = self.t_now + 2 * T2
        s.run_to(t_sens)
        s.cmd(f"wrdata align.txt {ALIGN_VECS}")
        self.t_now = t_sens
        e = align_edges(self.env.dir / "align.txt", vdd)
        rises = e["r_rise"][(e["r_rise"] > t_sens - T2) & (e["r_rise"] < t_sens - 0.05e-9)]
        shift = an.wrap(an.replica_phase(e["ck_rise"], rises) * 1e12 - entries[last][1], 125.0)
        sens = float(shift / (SUPPLY_STEP * 1e3))
        progress(f"alignment: replica phase {shift:+.2f} ps with vddd +{SUPPLY_STEP*1e3:.0f} mV")
        self.cpu_table = session_cpu(s)

        codes, probes = an.table_run(entries)
        for c in probes:
            progress(f"alignment: code {c % 128} held but left out of the table (not next to it)")
        return dict(codes=codes, early=[entries[c][0] for c in codes],
                    phase_ps=[entries[c][1] for c in codes],
                    split_ps=[self.splits[c] for c in codes], first_code=self.first_code,
                    first_phase_ps=phase0 * 1e12, replica_sens_ps_per_mv=sens,
                    probe_codes=probes, probe_early=[entries[c][0] for c in probes],
                    probe_phase_ps=[entries[c][1] for c in probes],
                    powerup_ns=t_up * 1e9, powerup_move_ps=worst,
                    sim_ns=t_sens * 1e9, cpu_s=self.cpu_table)

    def extend(self, codes, find_turn=False):
        """Further codes in the same transient, with vddd back at its level: the first code's
        judged cycle comes at least 1.2 ns after the supply's return. With find_turn, codes
        beyond these follow, as the table's own run chooses them, until the codes held have a
        turn or FURTHER_MAX codes are held."""
        t0, cpu0 = self.t_now, session_cpu(self.session)
        self.session.cmd("alter Vstep dc=0")
        e = align_edges(self.env.dir / "align.txt", self.vdd)
        ck0 = e["ck0_rise"][e["ck0_rise"] <= self.t_now]
        self.t_next = ck0[-1] + ALTER_AFTER_CK0
        while self.t_next < self.t_now + 5e-12:
            self.t_next += T2

        # codes as held, unwrapped next to the table
        centre = float(np.mean(list(self.entries))) if self.entries else 64.0
        queue = [int(round(centre + an.wrap(c - centre, 128))) for c in codes]
        out = []
        while len(out) < FURTHER_MAX:
            if queue:
                c = queue.pop(0)
            elif find_turn and not self._has_turn():
                c = an.next_align_code(self.entries, TURN_MARGIN)
                if c is None:
                    break
            else:
                break
            frac, phase = self._hold(c)
            self.entries.pop(c, None)
            self.entries[c] = (frac, phase)
            progress(f"alignment, further code {c % 128}: early {frac:.2f} phase {phase:+.2f} ps")
            out.append((c, frac, phase))
        if queue:
            progress(f"alignment: {len(queue)} further codes not held (limit {FURTHER_MAX})")
        return dict(codes=[c for c, _, _ in out], early=[f for _, f, _ in out],
                    phase_ps=[p for _, _, p in out],
                    split_ps=[self.splits[c] for c, _, _ in out], sim_ns=(self.t_now - t0) * 1e9,
                    cpu_s=session_cpu(self.session) - cpu0)

    def _has_turn(self):
        run, _ = an.table_run(self.entries)
        try:
            an.turn_code(run, [self.entries[c][0] for c in run])
            return True
        except an.MeasureError:
            return False


# ---------------------------------------------------------------- duty path

DUTY_VECS = "v(out_p) v(out_n) v(ck_p) v(ck_n) v(far_p) v(far_n)"


def duty_schedule():
    """Times of the duty run. Both muxes low from the start, both high at t_step (one rising edge
    at the pad), E = 1 and O = 0 from t_1010 (1010 at the pad two ck8 periods later); dcc steps
    0..16 every DUTY_HOLD, then holds 8 across a vddd step at t_supply. A code changes DCC_PHASE after a multiple of
    125 ps, so ck_p's falls at every corner come 30-100 ps after the change."""
    t_1010 = T_STEP + 4 * T8
    codes = list(range(17))
    t_codes = [t_1010 + 2 * T8 + DCC_PHASE + k * DUTY_HOLD for k in codes]
    t_mid = t_codes[-1] + DUTY_HOLD
    t_supply = t_mid + 2 * T8
    return dict(codes=codes, t_codes=t_codes, t_mid=t_mid, t_supply=t_supply, t_1010=t_1010,
                t_stop=t_supply + 3 * T8)


def duty_deck(env):
    vdd = env.vdd
    sch = duty_schedule()
    d = head(env, f"duty path, {env.corner}", ["drive_path"])
    d += f".include {ROOT}/benches/channel/channel.sp\n"
    d += f"Vvdda vdda 0 {vdd}\n"
    ts = sch["t_supply"]
    d += (f"Vvddd vddd 0 DC {vdd} PWL(0 {vdd} {ts:.4e} {vdd} {ts + 20e-12:.4e} "
          f"{vdd + SUPPLY_STEP})\n")
    d += src.clocks(vdd, parts=("ck8", "iref"))
    steps = [(0.0, 0)] + [(t, c) for t, c in zip(sch["t_codes"][1:], sch["codes"][1:])]
    steps.append((sch["t_mid"], DCC_MID))
    d += src.timed_code("dcc", DCC_NODES, steps, vdd)

    # data: low, one rising edge, then E = 1 and O = 0
    a, b = T_STEP, sch["t_1010"]
    for node, high_at_end in (("e", 1), ("o", 0)):
        for name, inv in ((node, 0), (node + "_b", 1)):
            lv = [x ^ inv for x in (0, 1, high_at_end)]
            d += (f"V{name} {name} 0 PWL(0 {lv[0] * vdd} {a:.4e} {lv[0] * vdd} "
                  f"{a + DATA_EDGE:.4e} {lv[1] * vdd} {b:.4e} {lv[1] * vdd} "
                  f"{b + DATA_EDGE:.4e} {lv[2] * vdd})\n")
    d += "Xck ckin_p ckin_n dcc4 dcc3 dcc2 dcc1 dcc0 ck_p ck_n vddd 0 clkbuf8\n"
    d += ".param cwg = {1f*cap_scale*wire_scale*wire_scale_group}\n"
    d += "Cw_ckp ck_p 0 {cwg}\nCw_ckn ck_n 0 {cwg}\n"
    d += "Xd e e_b o o_b ck_p ck_n iref out_p out_n vdda vddd 0 drive_path\n"
    d += "Xch out_p out_n far_p far_n channel\n" + src.receiver(vdd)
    d += f".tran 0.5p {sch['t_stop']:.4e} 0 1p\n.save {DUTY_VECS}\n"
    d += f".control\nrun\nwrdata duty.txt {DUTY_VECS}\necho \"analysis done\"\n.endc\n.end\n"
    return d, sch


def circuit_lines(text):
    """The deck without its analysis, saves and control block."""
    body, in_control = [], False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".control"):
            in_control = True
        if not in_control and not low.startswith((".tran", ".save", ".end")):
            body.append(line)
        if low.startswith(".endc"):
            in_control = False
    return "\n".join(body) + "\n"


def nodeset_file(nodes_path, out_path):
    """A .nodeset of every node voltage in an ngspice `print all` file."""
    nodes = op_nodes(nodes_path)
    out_path.write_text(".nodeset " + "\n+ ".join(f"v({n})={v:.6g}" for n, v in nodes.items())
                        + "\n")
    return out_path


def seeded_duty_start(env, text):
    """Nodeset for a duty deck whose netlist carries a mismatch draw: the operating point of the
    same deck on the seedless netlist guides the seeded one, whose own nodes are written to
    duty_op_nodes.txt and returned as the transient's nodeset."""
    here, seedless = f".include {env.netlist}\n", f".include {env.seedless_netlist}\n"
    circuit = circuit_lines(text)
    runs = len(CPU)
    if circuit.count(here) != 1:
        raise SystemExit(f"duty path: deck does not include {env.netlist} exactly once")

    # operating point without mismatch
    deck = env.dir / "duty_seedless_op.sp"
    deck.write_text(circuit.replace(here, seedless)
                    + ".control\nop\nprint all > duty_seedless_op_nodes.txt\n.endc\n.end\n")
    run(deck, env.dir)
    guess = nodeset_file(env.dir / "duty_seedless_op_nodes.txt",
                         env.dir / "duty_seedless_nodeset.sp")

    # the seed's own operating point from it
    deck = env.dir / "duty_op.sp"
    deck.write_text(circuit.replace(here, here + f".include {guess}\n")
                    + ".control\nop\nprint all > duty_op_nodes.txt\n.endc\n.end\n")
    run(deck, env.dir)
    # Count these two decks only. With --jobs 2 the other seed's start, which runs at the same
    # time, can be counted too.
    cpu = sum(sec for name, sec in CPU[runs:] if name in ("duty_seedless_op.sp", "duty_op.sp"))
    progress(f"duty: seeded operating point from the seedless one, {cpu:.1f} CPU s")
    return nodeset_file(env.dir / "duty_op_nodes.txt", env.dir / "duty_nodeset.sp")


def duty_run(env):
    """One rising edge, dcc 0..16 with 1010 at the pad, a 20 mV vddd step at dcc 8."""
    deck = env.dir / "duty.sp"
    text, sch = duty_deck(env)
    deck.write_text(text)

    # Start a seeded netlist from its own operating point, found from the seedless one: ngspice's
    # gmin and source stepping miss the point at mm_s1, tt, which Newton reaches from there in a
    # few iterations. Where stepping finds it, both starts give the same point, and a uic ramp
    # would move the step response that the run measures from 0.19 ns.
    start = seeded_duty_start(env, text) if getattr(env, "seedless_netlist", None) else None
    log, ns_path = run_tran(deck, env.dir, nodeset=start)
    if "analysis done" not in log:
        raise SystemExit("duty path: analysis did not finish")
    t, y = read_wrdata(env.dir / "duty.txt")
    if t[-1] < sch["t_stop"] * 0.999:
        raise SystemExit(f"duty path: waveform ends at {t[-1]*1e9:.3f} ns")
    vn, ckd = y[:, 0] - y[:, 1], y[:, 2] - y[:, 3]
    rise, fall = an.crossings(t, vn, 0.0, +1), an.crossings(t, vn, 0.0, -1)
    ck_rise, ck_fall = an.crossings(t, ckd, 0.0, +1), an.crossings(t, ckd, 0.0, -1)
    table = []
    for c, tc in zip(sch["codes"], sch["t_codes"]):
        table.append(an.clocked_duty(ck_rise, ck_fall, rise, fall, tc + 30e-12,
                                     tc + DUTY_HOLD) * 1e12)
    progress("duty: even - odd (ps) at dcc 0..16: " + " ".join(f"{x:.2f}" for x in table))

    # clock path's supply sensitivity: pad crossings in the two ck8 periods before the step
    # against those in the last period of the run
    ts, te = sch["t_supply"], sch["t_stop"]
    before = lambda x: x[(x > ts - 2 * T8) & (x <= ts)]
    after = lambda x: x[(x > te - T8) & (x <= te)]
    shift = 0.5 * (an.crossing_shift(before(rise), after(rise))
                   + an.crossing_shift(before(fall), after(fall)))
    sens = shift * 1e12 / (SUPPLY_STEP * 1e3)

    st = an.step_response(t, vn, T_STEP - UI, sch["t_1010"], STEP_DT, STEP_LENGTH)
    cm = 0.5 * (y[:, 0] + y[:, 1])
    m = (t > sch["t_1010"] - 2 * T8) & (t < sch["t_1010"])
    return dict(duty_codes=sch["codes"], even_minus_odd_ps=table, clock_sens_ps_per_mv=sens,
                swing_mvppd=st["swing"] * 1e3, edge_2080_ps=st["edge_2080"] * 1e12,
                swing_settle_ps=st["settle_at"] * 1e12,
                near_step=[float(x) for x in st["shape"]], near_step_dt_ps=STEP_DT * 1e12,
                pad_cm_v=float(cm[m].mean()), sim_ns=sch["t_stop"] * 1e9,
                op=op_nodes(ns_path.with_name("duty_op_nodes.txt")) if ns_path else {})


# ---------------------------------------------------------------- sampler

TS = src.TS
SMP_RANGE = 6e-3
SMP_STEP = 0.5e-3
SMP_SHIFTS = 3          # staircases moved further out at most, each by 11 mV


def sampler_deck(env, cm, centre):
    """Staircase of differential levels around centre, one a sampler cycle, rising through
    2 x SMP_RANGE and back. Returns the deck, the levels, the sampler's rises and the stop."""
    vdd = env.vdd
    n = int(round(2 * SMP_RANGE / SMP_STEP))
    up = [centre - SMP_RANGE + (k + 0.5) * SMP_STEP for k in range(n)]
    levels = up + up[::-1]
    t0 = 0.2e-9
    rises = t0 + src.EDGE / 2 + TS * (np.arange(len(levels) + 1) + 1)
    t_change = rises - TS / 2
    pp, pn = [(0.0, cm + levels[0] / 2)], [(0.0, cm - levels[0] / 2)]
    for k, lv in enumerate(levels):
        prev = levels[k - 1] if k else levels[0]
        for pts, sgn in ((pp, 1), (pn, -1)):
            pts.append((t_change[k], cm + sgn * prev / 2))
            pts.append((t_change[k] + 20e-12, cm + sgn * lv / 2))
    pwl = lambda pts: "PWL(" + " ".join(f"{t:.5e} {v:.6f}" for t, v in pts) + ")"
    d = head(env, f"sampler offset at the pad's common mode, {env.corner}", [])
    d += f"Vvddd vddd 0 {vdd}\n"
    d += f"Vcks cks_s 0 PULSE(0 {vdd} {t0:.4e} {src.EDGE:.4e} {src.EDGE:.4e} {TS/2 - src.EDGE:.4e} {TS:.4e})\n"
    d += "Rcks cks_s cks 50\n"
    # the pad: 25 ohm a side (50 ohm load beside the channel's 50 ohm) and 150 fF
    d += f"Vsp sp 0 {pwl(pp)}\nVsn sn 0 {pwl(pn)}\n"
    d += "Rsp sp in_p {25*res_scale}\nRsn sn in_n {25*res_scale}\n"
    d += "Cpp in_p 0 {150f*cap_scale}\nCpn in_n 0 {150f*cap_scale}\n"
    d += "Cw_q q 0 {1f*cap_scale*wire_scale}\n"
    d += "Xs in_p in_n cks q vddd 0 sampler\n"
    t_stop = rises[len(levels)] + 50e-12
    d += f".tran 1p {t_stop:.4e}\n.save v(q)\n"
    d += ".control\nrun\nwrdata sampler.txt v(q)\necho \"analysis done\"\n.endc\n.end\n"
    return d, levels, rises, t_stop


def next_staircase_centre(centre, decisions):
    """Centre of the next staircase when the sampler gave one decision throughout, or None:
    one staircase's span less a step towards its offset (down when it always said 1)."""
    decisions = np.asarray(decisions, dtype=int)
    if not len(decisions):
        raise an.MeasureError("no sampler decisions")
    if decisions.min() != decisions.max():
        return None
    return centre + (-1 if decisions[0] else 1) * (2 * SMP_RANGE - SMP_STEP)


def sampler_run(env, cm):
    """Offset of the transistor sampler at the pad's common mode: a staircase of differential
    levels, one a sampler cycle, rising from -6 mV to +6 mV and back. A sampler that does not
    switch on it gets the staircase moved 11 mV towards its offset, SMP_SHIFTS times at most."""
    vdd = env.vdd
    centre, sim_ns = 0.0, 0.0
    for shift in range(SMP_SHIFTS + 1):
        text, levels, rises, t_stop = sampler_deck(env, cm, centre)
        deck = env.dir / "sampler.sp"
        deck.write_text(text)
        log = run(deck, env.dir)
        if "analysis done" not in log:
            raise SystemExit("sampler: analysis did not finish")
        sim_ns += t_stop * 1e9
        t, y = read_wrdata(env.dir / "sampler.txt")
        dec = an.decisions_after(t, y[:, 0], rises[:len(levels)], 0.9 * TS, vdd / 2)

        # Move the staircase out when every decision is the same: with device mismatch the
        # offset can lie beyond 6 mV, and a wider staircase at the same step would cost the
        # lane bench's nominal runs several times as much.
        moved = next_staircase_centre(centre, dec)
        if moved is None or shift == SMP_SHIFTS:
            break
        centre = moved
        progress(f"sampler: every decision {int(dec[0])} from {(min(levels)) * 1e3:+.2f} to "
                 f"{max(levels) * 1e3:+.2f} mV; staircase moved to {centre * 1e3:+.1f} mV")
    off, hyst = an.staircase_offset(levels, dec)
    return dict(sampler_offset_mv=off * 1e3, sampler_hysteresis_mv=hyst * 1e3,
                sim_ns=sim_ns)
