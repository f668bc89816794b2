"""tx_core in ngspice: rtl/tx_cosim.sv on Icarus through d_cosim.

    from benches.cosim.cosim import build, spice_text
    vvp = build(run_dir, manual=(pi, dcc))      # PRBS7, the slow corner's clock-to-output
    deck += spice_text(vvp, ck0="ck0", ck180="ck180", rst_n="rst_n", early="early",
                       smp_q="smp_q", smp_ck="cks", d=[f"d{i}" for i in range(8)],
                       word_clk="word_clk", pi_code=[f"c{i}" for i in range(7)],
                       dcc=[f"dcc{i}" for i in range(5)])

Inputs go through adc_bridge at vdd/2 with 1 ps of delay; outputs through dac_bridge, 0 to vdd
with 15 ps ramps. The logic's clock-to-output delays are in the Verilog (TCO_D_PS for d, word_clk
and status, TCO_CODE_PS for the code bus), never in the bridges. An input given as None is tied
low; an output bus given as None is left digital.
"""
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = [ROOT / "rtl" / f for f in ("sync.sv", "prbs.sv", "ser16to8.sv", "regs.sv", "seq.sv",
                                  "align_loop.sv", "dcc_cal.sv", "smp_pack.sv", "tx_core.sv",
                                  "tx_cosim.sv")]
# Routed clock-to-output in ps, (d, code bus), from the flow at 3576557 with the 5 % derate: the
# slowest at the slow corner rounded up (184.55, 214.07), the fastest at the fast corner rounded
# down (68.64, 96.78)
TCO_SLOW = (185, 215)
TCO_FAST = (68, 96)
EDGE = 15e-12        # dac_bridge ramp

# PRBS orders as rtl/prbs.sv makes them: b[n] = b[n - tap] ^ b[n - order]
PRBS_TAPS = {7: 6, 15: 14, 31: 28}


def build(run_dir, tco=TCO_SLOW, manual=None, bias_wait=None, prbs_order=7, write=None):
    """Compile tx_cosim with iverilog into run_dir and return the .vvp path.

    tco is the (d, code bus) clock-to-output in ps. manual is None (training runs) or
    (pi_code, dcc): tx_core is then built to leave reset in manual mode at those codes.
    bias_wait (word cycles) sets the reset value of the bias wait, so a training run can be
    short; prbs_order (7, 15 or 31) the order sent from reset. write is None or (words, code):
    tx_cosim_walk is built instead, which writes code to MAN_PI through the APB pins, its setup
    phase that many word cycles after reset's release."""
    if not shutil.which("iverilog"):
        raise SystemExit("iverilog not on PATH: the co-simulation cannot be built")
    tco_d, tco_code = (int(x) for x in tco)
    if tco_d <= 0 or tco_code <= 0:
        raise SystemExit("clock-to-output must be positive: zero hides late launches")
    if prbs_order not in PRBS_TAPS:
        raise SystemExit(f"no PRBS of order {prbs_order}")
    params = {"TCO_D_PS": tco_d, "TCO_CODE_PS": tco_code, "MANUAL": 0,
              "PRBS_ORDER": int(prbs_order)}
    tag = "auto"
    if manual is not None:
        pi, dcc = (int(x) for x in manual)
        if not (0 <= pi <= 127 and 0 <= dcc <= 16):
            raise SystemExit(f"manual codes out of range: pi {pi}, dcc {dcc}")
        params.update(MANUAL=1, MAN_PI=pi, MAN_DCC=dcc)
        tag = f"pi{pi}_dcc{dcc}"
    if bias_wait is not None:
        if not 0 < int(bias_wait) < 65536:
            raise SystemExit(f"bias wait out of range: {bias_wait}")
        params["BIAS_WAIT"] = int(bias_wait)
        tag += f"_bias{int(bias_wait)}"
    top, sources = "tx_cosim", RTL
    if write is not None:
        words, code = (int(x) for x in write)
        if not (0 <= words < 65536 and 0 <= code <= 127):
            raise SystemExit(f"write out of range: {words} words, code {code}")
        params.update(WRITE_WORDS=words, WRITE_PI=code)
        top = "tx_cosim_walk"
        sources = RTL + [ROOT / "rtl" / f"{top}.sv"]
        tag += f"_write{code}_at{words}"
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    vvp = run_dir / f"{top}_{tag}_prbs{int(prbs_order)}_tco{tco_d}_{tco_code}.vvp"
    cmd = ["iverilog", "-g2012", "-s", top, "-o", str(vvp)]
    cmd += [f"-P{top}.{k}={v}" for k, v in params.items()]
    cmd += [str(f) for f in sources]
    r = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if r.returncode != 0 or not vvp.exists():
        raise SystemExit("iverilog failed:\n" + r.stdout)
    return vvp


def _nets(name, nets, count):
    if nets is None:
        return None
    nets = list(nets)
    if len(nets) != count:
        raise ValueError(f"{name} needs {count} nets, bit 0 first")
    return nets


def spice_text(vvp, ck0, ck180, rst_n, early=None, smp_q=None, smp_ck=None, d=None,
               word_clk=None, pi_code=None, dcc=None, status=None, vdd="vdd",
               prefix="cosim", edge=EDGE):
    """SPICE lines that put the co-simulated tx_core between the given analog nets.

    d, pi_code, dcc and status list their nets bit 0 first (8, 7, 5 and 8 nets); vdd is a
    number or the name of a .param. Digital nets and models are named after prefix."""
    d = _nets("d", d, 8)
    if d is None or word_clk is None:
        raise ValueError("d and word_clk are needed")
    pi_code = _nets("pi_code", pi_code, 7)
    dcc = _nets("dcc", dcc, 5)
    status = _nets("status", status, 8)
    p = prefix
    v = f"{{{vdd}}}" if isinstance(vdd, str) else f"{vdd:g}"
    vh = f"{{{vdd}/2}}" if isinstance(vdd, str) else f"{vdd / 2:g}"

    # ain = {smp_ck, smp_q, early, rst_n, ck180, ck0}, most significant first
    analog_in = [smp_ck or "0", smp_q or "0", early or "0", rst_n, ck180, ck0]
    digital_in = [f"{p}_{n}" for n in ("smp_ck", "smp_q", "early", "rst_n", "ck180", "ck0")]

    # dout = {status[7:0], word_clk, pi_code[6:0], dcc[4:0], d[7:0]}
    digital_out = ([f"{p}_st{i}" for i in range(7, -1, -1)] + [f"{p}_wclk"]
                   + [f"{p}_c{i}" for i in range(6, -1, -1)]
                   + [f"{p}_dcc{i}" for i in range(4, -1, -1)]
                   + [f"{p}_d{i}" for i in range(7, -1, -1)])
    analog_out = ((status[::-1] if status else [None] * 8) + [word_clk]
                  + (pi_code[::-1] if pi_code else [None] * 7)
                  + (dcc[::-1] if dcc else [None] * 5) + d[::-1])
    pairs = [(dn, an) for dn, an in zip(digital_out, analog_out) if an is not None]

    return "\n".join([
        f"* tx_core co-simulation: Icarus through d_cosim ({Path(vvp).name})",
        f"a{p}_adc [ {' '.join(analog_in)} ] [ {' '.join(digital_in)} ] {p}_adc",
        f"a{p}_dut [ {' '.join(digital_in)} ] [ {' '.join(digital_out)} ] {p}_vlog",
        f"a{p}_dac [ {' '.join(dn for dn, _ in pairs)} ] [ {' '.join(an for _, an in pairs)} ]"
        f" {p}_dac",
        f".model {p}_adc adc_bridge in_low={vh} in_high={vh} rise_delay=1e-12 fall_delay=1e-12",
        f".model {p}_vlog d_cosim simulation=\"ivlng\" sim_args=[\"{Path(vvp).resolve()}\"]"
        " delay=1e-12",
        f".model {p}_dac dac_bridge out_low=0 out_high={v} out_undef={vh} input_load=1e-15"
        f" t_rise={edge:g} t_fall={edge:g}",
        ""])


def prbs_bits(n, order=7):
    """The first n bits of a PRBS as rtl/prbs.sv sends them, from the all-ones seed."""
    tap = PRBS_TAPS[order]
    b = [1] * order
    while len(b) < n:
        b.append(b[-tap] ^ b[-order])
    return b[:n]


def prbs_words(n, order=7):
    """The first n 16-bit words of rtl/prbs.sv (word bit i is b[16k + i])."""
    b = prbs_bits(16 * n, order)
    return [sum(b[16 * k + i] << i for i in range(16)) for k in range(n)]


def prbs7_bits(n):
    return prbs_bits(n, 7)


def prbs7_words(n):
    return prbs_words(n, 7)
