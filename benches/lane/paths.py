"""Path runs of the lane bench"""
import os
import time
from pathlib import Path

import numpy as np

from benches.common.spice import (CPU, OPTIONS, Session, measures, read_wrdata, run,
                                  run_tran)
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


T_RAMP = 100e-12                # supplies' ramp at power-up

# alignment run: an estimate from a power-up at code 64, then a table from a second power-up at
# its lowest code, stepped one code every two 2 GHz cycles and judged on the second
FIRST_CODE = 64
T_FIRST_CK0 = 0.25e-9           # ck0 is looked for from here after a power-up
READ_POLL = 50e-12              # stop interval while waiting for a rise
ALTER_AFTER_CK0 = 300e-12       # inside the pi's 80-410 ps capture window, with 110 ps to spare
CAPTURE_WINDOW = (80e-12, 410e-12)
TABLE_CODES = 5
# The turn lay up to 1.5 codes below the estimate (tt, ss_cold, and ss_hot and ss_cold with
# every wire doubled) and 0.1 above it once (tt, wires doubled), in the model and lane benches at
# 9380e43, because the bbpd turns with the replica a few ps ahead of ck8. The table therefore
# starts three codes below the estimate, so that two codes lie below the turn.
TABLE_BELOW_ESTIMATE = 3
TABLE_CODES_MAX = 8             # codes held at most when the turn lies near the sweep's end
T_TABLE = 1.0e-9                # the table's first judged cycle starts at or after this (R20)
DECISION_DELAY = 200e-12        # early read this long after the replica rise that set it
T_RUN_MAX = 7.5e-9              # both power-ups together (R24)
T_ESTIMATE_DECK = 3.5e-9        # decks' stop times, past the latest ck0 start seen
T_TABLE_DECK = 12.0e-9
# The first power-up's data is timed from an assumed ck0 rise. A bit launched 180 ps after ck0
# is steady from 205 to 680 ps, around its mux window at 250 to 375 ps, so the timing holds for
# a real ck0 from 45 ps before to 180 ps after the one assumed. 0.4 ns covers code 64's first
# ck0 rise at every corner (0.415 to 0.528 ns in the pi's tune decks of the failure note on
# ck0 with every wire load doubled).
T_CK0_GUESS = 0.4e-9

# duty run: one rising data edge, then 1010 with dcc 0..16, then a vddd step at dcc 8
T_STEP = 0.25e-9
DUTY_HOLD = 2 * T8
DCC_PHASE = 65e-12              # code changes this long after a multiple of 125 ps
SUPPLY_STEP = 0.02
STEP_DT = 1e-12
STEP_LENGTH = 260e-12
MUX_TEST_CURRENT = 10e-6        # drawn from mux4's outputs for their resistance
T_MUX = 2.5e-9                  # mux4's run, edges read from 1 ns
T_MUX_HOLD = (0.5e-9, 0.8e-9, 1.1e-9)   # held mux4: current into q, out of qb, end


def progress(msg):
    print(f"[{time.strftime('%H:%M:%S')}] {msg}", flush=True)


def head(env, title, levels):
    # a mismatch netlist with per-instance copies carries the levels above the leaves itself
    if getattr(env, "levels_in_netlist", False):
        levels = []
    inc = "".join(f".include {ROOT}/top/{lv}.sp\n" for lv in levels)
    return (f"* {title}\n.param res_scale=1 cap_scale=1 wire_scale=1 wire_scale_group=1\n"
            f"{env.includes()}{inc}{OPTIONS}")


def power_up(vdd, names=("vdda", "vddd"), t_ramp=None):
    """Supplies that ramp from 0 in t_ramp: every transient starts from zero (uic), as the code
    flops and latches leave the operating point without a unique answer."""
    t_ramp = t_ramp or T_RAMP
    return "".join(f"V{n} {n} 0 PWL(0 0 {t_ramp:.3e} {vdd})\n" for n in names)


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
    """Start of a tx_lane transient: the bias loop's two capacitors at their operating point
    from the duty run, every other node from zero (the interpolator restores its mixing nodes
    every cycle)."""
    # Start the loop zero's capacitor charged too: from zero it drains iref for several ns, and
    # the tail current falls to about a quarter before the loop recovers.
    held = ("xd.vbn", "xd.xbias.izero")
    missing = [n for n in held if n not in duty_op]
    if missing:
        raise SystemExit(f"duty path's operating point holds no bias node {', '.join(missing)}")
    return "".join(f".ic v(xl.{n})={duty_op[n]:.5f}\n" for n in held)


# ---------------------------------------------------------------- alignment run

ALIGN_VECS = ("v(xl.r) v(xl.ck_p) v(xl.ck_n) v(early) v(ck0) "
              + " ".join(f"v({n})" for n in PI_NODES))


def align_deck(env, code, t_stop, duty_op, t_ck0):
    """tx_lane from a power-up at a held code, its data timed from a ck0 rise at t_ck0."""
    vdd = env.vdd
    d = head(env, f"alignment run on tx_lane, {env.corner}", ["tx_lane"])
    d += f".include {ROOT}/benches/channel/channel.sp\n"
    d += power_up(vdd, names=("vdda", "vddd_ramp"))
    d += "Vstep vddd vddd_ramp DC 0\n"
    d += src.clocks(vdd)
    d += src.held_code("pic", PI_NODES, code % 128, vdd)
    d += "".join(f"Vdcc{i} {n} 0 {vdd if (DCC_MID >> (4 - i)) & 1 else 0}\n"
                 for i, n in enumerate(DCC_NODES))
    d += src.data_sources(vdd, t_stop, t_ck0)
    d += lane_instance() + src.receiver(vdd)
    d += lane_start(env, vdd, duty_op)
    d += f".tran 0.5p {t_stop:.4e} 0 1p uic\n.save {ALIGN_VECS}\n.end\n"
    return d


def align_edges(path, vdd):
    t, y = read_wrdata(path)
    if y.ndim != 2 or y.shape[1] != 5 + len(PI_NODES):
        raise an.MeasureError(f"{path}: {y.shape[-1]} vectors, want {5 + len(PI_NODES)}")
    r, ckd, early, ck0 = y[:, 0], y[:, 1] - y[:, 2], y[:, 3], y[:, 4]
    return dict(t=t, early=early, code_pins=y[:, 5:], r_rise=an.crossings(t, r, vdd / 2, +1),
                ck_rise=an.crossings(t, ckd, 0.0, +1), ck0_rise=an.crossings(t, ck0, vdd / 2, +1))


def judge_code(e, start, vdd):
    """Early fraction, replica phase (ps) and rise split (ps) of the 2 GHz cycle from the ck0
    rise at `start` to the next one (a period later where that is not simulated yet). Each
    decision is read DECISION_DELAY after its replica rise, and must lie inside the waveform."""
    later = e["ck0_rise"][e["ck0_rise"] > start + T2 / 2]
    end = float(later[0]) if len(later) else start + T2
    rises = e["r_rise"][(e["r_rise"] >= start) & (e["r_rise"] < end)]
    if len(rises) != 2:
        raise an.MeasureError(f"alignment: {len(rises)} replica rises in the judged cycle "
                              f"{start*1e9:.3f}-{end*1e9:.3f} ns (want 2)")
    if rises[-1] + DECISION_DELAY > e["t"][-1]:
        raise an.MeasureError(f"alignment: the decision after {rises[-1]*1e9:.3f} ns lies past "
                              f"the waveform's end at {e['t'][-1]*1e9:.3f} ns")
    dec = an.decisions_after(e["t"], e["early"], rises, DECISION_DELAY, vdd / 2)
    return (float(dec.mean()), an.replica_phase(e["ck_rise"], rises) * 1e12,
            an.rise_split(e["ck0_rise"], rises) * 1e12)


def session_cpu(session):
    """CPU seconds (user + system) that a live ngspice session has used so far."""
    fields = Path(f"/proc/{session.proc.pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


class PowerUp:
    """One transient of tx_lane from a power-up at a held code, in an ngspice session that
    stops on request, is read between stops, and has its code and supply step altered."""

    def __init__(self, env, name, code, t_stop, duty_op, t_ck0):
        self.env, self.vdd, self.name = env, env.vdd, name
        self.deck = env.dir / f"{name}.sp"
        self.deck.write_text(align_deck(env, code, t_stop, duty_op, t_ck0))
        self.session = Session(self.deck, env.dir)
        self.started, self.t_now, self.cpu = False, 0.0, None
        self.code = code

    def close(self):
        if self.cpu is None and self.started and self.session.proc.returncode is None:
            self.cpu = session_cpu(self.session)
        self.session.close()

    def run_to(self, t):
        if t <= self.t_now:
            raise SystemExit(f"alignment: asked to stop at {t*1e9:.4f} ns, already at "
                             f"{self.t_now*1e9:.4f} ns")
        self.session.run_to(t, first=not self.started)
        self.started, self.t_now = True, t

    def edges(self):
        self.session.cmd(f"wrdata {self.name}.txt {ALIGN_VECS}")
        return align_edges(self.env.dir / f"{self.name}.txt", self.vdd)

    def first_after(self, kind, t_from, t_limit, expect=None):
        """First rise of kind (r_rise or ck0_rise) after t_from, simulating on to `expect` and
        then in READ_POLL steps up to t_limit; returns the edges read and the rise."""
        if expect is not None and expect > self.t_now:
            self.run_to(min(expect, t_limit))
        while True:
            e = self.edges()
            x = e[kind][e[kind] > t_from]
            if len(x):
                return e, float(x[0])
            if self.t_now >= t_limit:
                raise SystemExit(f"alignment: no {kind.replace('_', ' ')} between "
                                 f"{t_from*1e9:.3f} and {t_limit*1e9:.3f} ns ({self.name})")
            self.run_to(min(self.t_now + READ_POLL, t_limit))

    def set_code(self, code):
        for line in src.code_alters("pic", PI_NODES, code % 128, self.vdd):
            self.session.cmd(line)
        self.code = code
        progress(f"alignment: code {code % 128} from {self.t_now*1e9:.3f} ns")

    def first_launching_ck0(self, t_from, tries=3):
        """The first ck0 rise after t_from that launches a replica rise, with that rise. Right
        after the supply's ramp ck0 can rise before slice Q' runs, and mux R then has no window."""
        t = t_from
        for _ in range(tries):
            _, c0 = self.first_after("ck0_rise", t, t + 2 * T2)
            if self.t_now < c0 + T2 / 2:
                self.run_to(c0 + T2 / 2)
            e = self.edges()
            r = e["r_rise"][(e["r_rise"] > c0) & (e["r_rise"] < c0 + T2 / 2)]
            if len(r):
                return e, c0, float(r[0])
            progress(f"alignment: the ck0 rise at {c0*1e9:.3f} ns launched no replica rise")
            t = c0
        raise SystemExit(f"alignment: no ck0 rise from {t_from*1e9:.3f} to {t*1e9:.3f} ns "
                         f"launched a replica rise")

    def ck0_launched(self, t_ck0):
        """The replica rise launched by the ck0 rise at t_ck0, and the edges read."""
        e, r = self.first_after("r_rise", t_ck0, t_ck0 + T2 / 2)
        if r - t_ck0 >= T2 / 2:
            raise SystemExit(f"alignment: no replica rise within {T2/2*1e12:.0f} ps of the ck0 "
                             f"rise at {t_ck0*1e9:.3f} ns")
        return e, r

    def first_half(self, e, start):
        """Early fraction of the first rise of the judged cycle from `start`, where its decision
        has been simulated, else a tie; None without that rise."""
        r = e["r_rise"][(e["r_rise"] >= start) & (e["r_rise"] < start + T2 / 2)]
        if not len(r):
            return None
        if r[0] + DECISION_DELAY > e["t"][-1]:
            return 0.5
        return float(an.decisions_after(e["t"], e["early"], r[:1], DECISION_DELAY,
                                        self.vdd / 2)[0])


class AlignRun:
    """The alignment run: tx_lane, loaded and clocked as in the lane run, in two transients from
    the same start, so that no code step breaks the interpolator's contract (R24).

    The first powers up at code 64. Its replica rise launched by the second ck0 rise gives the
    estimate, and vddd then steps up 20 mV until the next ck0-launched rise, which gives the
    replica's supply sensitivity. The second powers up at the table's lowest code, three below
    the estimate, and steps up one code every two 2 GHz cycles, each judged on its second cycle, the
    first from T_TABLE. Each next code is altered 300 ps into the judged cycle before it, from
    the first rise of that cycle. The sweep runs down instead when its first code reads late,
    and goes on past five codes until two codes lie past the turn, up to TABLE_CODES_MAX. The
    run then reads every code change on the pins against ck0."""

    def __init__(self, env, duty_op, first_code=FIRST_CODE):
        self.env, self.vdd, self.first_code, self.duty_op = env, env.vdd, first_code, duty_op
        self.runs = []
        self.first = None

    def close(self):
        for run_ in self.runs:
            run_.close()

    def estimate(self):
        """First power-up: the estimate and the supply sensitivity."""
        progress(f"alignment: power-up at code {self.first_code}")
        p = PowerUp(self.env, "align_estimate", self.first_code, T_ESTIMATE_DECK, self.duty_op,
                    T_CK0_GUESS)
        self.runs.append(p)
        p.run_to(T_FIRST_CK0 + READ_POLL)
        _, c_start, _ = p.first_launching_ck0(T_FIRST_CK0)

        # read on the second ck0 cycle, as every code of the table
        _, c0 = p.first_after("ck0_rise", c_start + T2 / 2, c_start + 1.5 * T2 + READ_POLL,
                              expect=c_start + T2 + 20e-12)
        e, r0 = p.ck0_launched(c0)
        phase0 = an.replica_phase(e["ck_rise"], [r0])
        estimate = self.first_code + phase0 / PI_STEP
        p.session.cmd(f"alter Vstep dc={SUPPLY_STEP}")
        t_step = p.t_now
        progress(f"alignment: code {self.first_code} phase {phase0*1e12:+.1f} ps at "
                 f"{r0*1e9:.3f} ns, turn near {estimate:.1f}; vddd +{SUPPLY_STEP*1e3:.0f} mV "
                 f"from {t_step*1e9:.3f} ns")

        # supply sensitivity from the next ck0-launched rise
        _, c1 = p.first_after("ck0_rise", c0 + T2 / 2, c0 + 1.5 * T2 + READ_POLL,
                              expect=c0 + T2 + 20e-12)
        e, r1 = p.ck0_launched(c1)
        shift = an.wrap(an.replica_phase(e["ck_rise"], [r1]) - phase0) * 1e12
        sens = float(shift / (SUPPLY_STEP * 1e3))
        progress(f"alignment: replica phase {shift:+.2f} ps with vddd +{SUPPLY_STEP*1e3:.0f} mV "
                 f"({(r1 - t_step)*1e12:.0f} ps after the step)")
        p.close()
        self.first = dict(estimate=float(estimate), phase_ps=phase0 * 1e12, read_ns=r0 * 1e9,
                          ck0=c0, ck0_start_ns=c_start * 1e9, sens=sens, sim_ns=p.t_now * 1e9,
                          cpu_s=p.cpu)
        return self.first

    def table(self):
        first = self.first or self.estimate()
        start = int(np.floor(first["estimate"] + 0.5)) - TABLE_BELOW_ESTIMATE
        t_ck0 = first["ck0"] + (start - self.first_code) * PI_STEP
        progress(f"alignment: power-up at code {start % 128}")
        p = PowerUp(self.env, "align_table", start, T_TABLE_DECK, self.duty_op, t_ck0)
        self.runs.append(p)
        p.run_to(T_FIRST_CK0 + READ_POLL)
        _, c_start, _ = p.first_launching_ck0(T_FIRST_CK0)

        # first judged cycle: from T_TABLE, and not before the second cycle after ck0 starts
        t_from = max(T_TABLE - 1e-12, c_start + T2 / 2)
        _, a = p.first_after("ck0_rise", t_from, t_from + 2 * T2, expect=t_from + 5e-12)

        entries, splits, broken, held = {}, {}, {}, []
        code = start
        while True:
            # next code from the first rise of this code's judged cycle
            p.run_to(a + ALTER_AFTER_CK0)
            frac = p.first_half(p.edges(), a)
            nxt = an.next_table_code(held + [(code, 0.5 if frac is None else frac)],
                                     TABLE_CODES, TABLE_CODES_MAX)
            if nxt is not None:
                p.set_code(nxt)

            # the judged cycle, through the decision after its last rise
            e, b = p.first_after("ck0_rise", a + T2 / 2, a + 1.5 * T2 + READ_POLL,
                                 expect=a + T2 + 5e-12)
            rises = e["r_rise"][(e["r_rise"] >= a) & (e["r_rise"] < b)]
            if len(rises) and rises[-1] + DECISION_DELAY + 5e-12 > p.t_now:
                p.run_to(rises[-1] + DECISION_DELAY + 5e-12)
                e = p.edges()
            try:
                frac, phase, splits[code] = judge_code(e, a, self.vdd)
                entries[code] = (frac, phase)
                held.append((code, frac))
                progress(f"alignment: code {code % 128} early {frac:.2f} phase {phase:+.2f} ps, "
                         f"rise split {splits[code]:+.2f} ps")
            except an.MeasureError as err:
                # kept to the end, so that the other codes are measured
                broken[code] = str(err)
                held.append((code, 0.5))
                progress(f"alignment: code {code % 128} not judged ({err})")
            if nxt is None:
                break
            _, a = p.first_after("ck0_rise", b + T2 / 2, b + 1.5 * T2 + READ_POLL,
                                 expect=b + T2 + 5e-12)
            code = nxt

        # every code change on the pins against ck0, from the end of the supply's ramp, where
        # the pins' RC has set the first code
        e = p.edges()
        ramped = e["t"] > T_RAMP
        changes = an.code_changes(e["t"][ramped], e["code_pins"][ramped], self.vdd / 2)
        breaks = an.contract_breaks(changes, e["ck0_rise"], CAPTURE_WINDOW)
        seen = [c % 128 for c in [start] + [x[2] for x in changes]]
        if changes and changes[0][1] != start % 128 or seen != [c % 128 for c, _ in held]:
            breaks.append(f"the pins held codes {seen}, the run set {[c % 128 for c, _ in held]}")
        for why in breaks:
            progress(f"alignment: contract broken: {why}")
        p.close()
        return self.result(first, p, start, c_start, entries, splits, broken, changes, breaks)

    def result(self, first, p, start, c_start, entries, splits, broken, changes, breaks):
        sim_ns = first["sim_ns"] + p.t_now * 1e9
        if sim_ns > T_RUN_MAX * 1e9:
            progress(f"alignment: {sim_ns:.2f} ns simulated, past the run's "
                     f"{T_RUN_MAX*1e9:.1f} ns")
        if not entries:
            raise SystemExit("alignment: no code judged: " + "; ".join(broken.values()))
        codes, _ = an.table_run(entries)
        return dict(codes=codes, early=[entries[c][0] for c in codes],
                    phase_ps=[entries[c][1] for c in codes],
                    split_ps=[splits[c] for c in codes], first_code=self.first_code,
                    first_phase_ps=first["phase_ps"], first_read_ns=first["read_ns"],
                    estimate=first["estimate"], table_start_code=start % 128,
                    ck0_start_ns=[first["ck0_start_ns"], c_start * 1e9],
                    replica_sens_ps_per_mv=first["sens"],
                    split_max_ps=max(abs(x) for x in splits.values()),
                    broken={c % 128: why for c, why in broken.items()},
                    code_changes=len(changes), contract_breaks=breaks,
                    estimate_sim_ns=first["sim_ns"], table_sim_ns=p.t_now * 1e9,
                    sim_ns=sim_ns, cpu_s=first["cpu_s"] + p.cpu,
                    estimate_cpu_s=first["cpu_s"], table_cpu_s=p.cpu)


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


def mux_deck(env, held=False):
    """mux4 on the bench's quadrature, d = 1,0,1,0 (its q toggles every window) and loaded as
    mux E is, by a tracking latch and a cmlmux input pair, from a power-up. Held, the clocks
    stay at their start (window 3 open: q low, qb high) and a test current flows into q, then
    out of qb alone, for the outputs' resistance; otherwise the clocks run, for the outputs' edges."""
    vdd = env.vdd
    d = head(env, f"mux4's output as the duty path's data source, {env.corner}", [])
    d += "".join(f"V{n} {n} 0 DC {vdd} PWL(0 0 {T_RAMP:.3e} {vdd})\n" for n in ("vddd", "vdda"))
    if held:
        d += "".join(f"V{n} {n}_s 0 {level}\nR{n} {n}_s {n} 50\n"
                     for n, level in (("i_p", 0), ("q_p", 0), ("i_n", vdd), ("q_n", vdd)))
    else:
        d += src.clocks(vdd, parts=("ck2",))
    d += "Xm vddd 0 vddd 0 i_p q_p i_n q_n q qb vddd 0 mux4\n"
    d += ".param cw = {1f*cap_scale*wire_scale}\n"
    d += ".param cwg = {1f*cap_scale*wire_scale*wire_scale_group}\n"
    d += "Cw_q q 0 {cw}\nCw_qb qb 0 {cw}\n"
    d += "XL q qb vddd 0 ql qlb vddd 0 rtlatch\nCw_ql ql 0 {cwg}\nCw_qlb qlb 0 {cwg}\n"
    d += "XC ql qlb ql qlb 0 vddd 0 cp cn vdda 0 cmlmux\n"
    if not held:
        return d + (f".control\ntran 0.5p {T_MUX:.4e} 0 1p uic\nwrdata mux.txt v(q) v(qb)\n"
                    "echo \"analysis done\"\n.endc\n.end\n")

    # Ramp the supplies with the clocks held instead of solving an operating point: with some
    # mismatch draws (mm_s1 at ss_cold) gmin, source and transient stepping all fail on it.
    i = MUX_TEST_CURRENT
    t_q, t_qb, t_end = T_MUX_HOLD
    on = lambda t: f"{t:.4e} 0 {t + 20e-12:.4e} {i:g}"
    d += f"Itq 0 q PWL(0 0 {on(t_q)} {t_qb:.4e} {i:g} {t_qb + 20e-12:.4e} 0)\n"
    d += f"Itqb qb 0 PWL(0 0 {on(t_qb)})\n"
    reads = (("q_0", "q", t_q), ("q_1", "q", t_qb), ("qb_0", "qb", t_q), ("qb_1", "qb", t_end))
    d += f".control\ntran 0.5p {t_end:.4e} 0 1p uic\n"
    d += "".join(f"meas tran {name} find v({node}) at={t:.4e}\n" for name, node, t in reads)
    return d + "echo \"analysis done\"\n.endc\n.end\n"


def mux_source(env):
    """Resistance (ohm) of mux4's q while low and of qb while high, and the 10-90 % edge (ps) of
    both outputs, at the corner."""
    deck = env.dir / "mux_held.sp"
    deck.write_text(mux_deck(env, held=True))
    log = run(deck, env.dir)
    if "analysis done" not in log:
        raise SystemExit("mux4 source: held run did not finish")
    v = measures(log, ["q_0", "qb_0", "q_1", "qb_1"])
    deck = env.dir / "mux.sp"
    deck.write_text(mux_deck(env))
    log = run(deck, env.dir)
    if "analysis done" not in log:
        raise SystemExit("mux4 source: analysis did not finish")
    t, y = read_wrdata(env.dir / "mux.txt")
    if t[-1] < T_MUX * 0.999:
        raise SystemExit(f"mux4 source: waveform ends at {t[-1]*1e9:.3f} ns")
    out = dict(rout_low_ohm=an.drop_resistance(v["q_0"], v["q_1"], -MUX_TEST_CURRENT),
               rout_high_ohm=an.drop_resistance(v["qb_0"], v["qb_1"], MUX_TEST_CURRENT))
    late = t >= 1e-9
    edges = [an.edge_1090(t[late], y[late, k], 0.0, env.vdd) for k in (0, 1)]
    out["edge_1090_ps"] = float(np.mean([x for pair in edges for x in pair])) * 1e12
    progress(f"mux4 source: q {out['rout_low_ohm']:.0f} ohm low, qb {out['rout_high_ohm']:.0f} "
             f"ohm high, edges {out['edge_1090_ps']:.1f} ps 10-90 %")
    return out


def duty_deck(env, mux):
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

    # data: low, one rising edge, then E = 1 and O = 0, each from a source with mux4's edge and
    # resistance into the net that tx_lane gives it
    a, b = T_STEP, sch["t_1010"]
    ramp = mux["edge_1090_ps"] * 1e-12 / 0.8
    rout = 0.5 * (mux["rout_low_ohm"] + mux["rout_high_ohm"])
    d += ".param cw = {1f*cap_scale*wire_scale}\n"
    for node, high_at_end in (("e", 1), ("o", 0)):
        for name, inv in ((node, 0), (node + "_b", 1)):
            lv = [x ^ inv for x in (0, 1, high_at_end)]
            d += (f"V{name} {name}_s 0 PWL(0 {lv[0] * vdd} {a:.4e} {lv[0] * vdd} "
                  f"{a + ramp:.4e} {lv[1] * vdd} {b:.4e} {lv[1] * vdd} "
                  f"{b + ramp:.4e} {lv[2] * vdd})\n"
                  f"R{name} {name}_s {name} {rout:.1f}\nCw_{name} {name} 0 {{cw}}\n")

    # every load that tx_lane puts on ck_p and ck_n: the drive path's pins, the bbpd's and the
    # nets. The bbpd's ckr is held low, as its clock pins drive only inverters.
    d += "Xck ckin_p ckin_n dcc4 dcc3 dcc2 dcc1 dcc0 ck_p ck_n vddd 0 clkbuf8\n"
    d += ".param cwg = {1f*cap_scale*wire_scale*wire_scale_group}\n"
    d += "Cw_ckp ck_p 0 {cwg}\nCw_ckn ck_n 0 {cwg}\n"
    d += "Xpd 0 ck_p ck_n early vddd 0 bbpd\nCw_early early 0 {cw}\n"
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
    mux = mux_source(env)
    deck = env.dir / "duty.sp"
    text, sch = duty_deck(env, mux)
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
                pad_cm_v=float(cm[m].mean()), sim_ns=sch["t_stop"] * 1e9, mux=mux,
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
