"""The data path's co-simulation in ngspice: rtl/tx_cosim.sv on Icarus through d_cosim.

    from benches.cosim.cosim import build, spice_text, prbs7_bits
    vvp = build(run_dir)                                   # iverilog into the run folder
    deck += spice_text(vvp, ck0="ck0", ck180="ck180", rst_n="rst_n",
                       d=[f"d{i}" for i in range(8)], word_clk="wclk")

Bridges: adc_bridge on ck0, ck180 and rst_n (threshold vdd/2, 1 ps delay); d_cosim with a
1 ps output delay (its default is 1 ns); dac_bridge on d[7:0] and word_clk, 0..vdd, 15 ps
rise and fall (0-100 %, the dac_bridge ramp). The clock-to-output delay of the logic is in the
Verilog (tx_cosim's TCO_PS, 60 ps by default); cosim_check.py measures it through the bridges.
The dac_bridge levels are ideal (no supply noise on d); X from Icarus before reset shows as vdd/2.

prbs7_bits() is the pure-Python reference of rtl/prbs.sv: b[n] = b[n-6] ^ b[n-7]
(x^7 + x^6 + 1), seed b[0..6] = 1, bit 0 sent first.
"""
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = [ROOT / "rtl" / f for f in ("prbs.sv", "ser16to8.sv", "tx_cosim.sv")]
TCO_PS = 60          # the routed logic's slow-corner clock-to-output, until the flow gives its own
EDGE = 15e-12        # dac_bridge rise and fall


def build(run_dir, tco_ps=TCO_PS):
    """Compiles tx_cosim with iverilog into run_dir; returns the absolute path of the .vvp."""
    if not shutil.which("iverilog"):
        raise SystemExit("iverilog not on PATH: the co-simulation cannot be built")
    if tco_ps <= 0:
        raise SystemExit("tco_ps must be positive: a zero clock-to-output hides late launches (R2)")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    vvp = run_dir / "tx_cosim.vvp"
    cmd = ["iverilog", "-g2012", "-s", "tx_cosim", f"-Ptx_cosim.TCO_PS={int(tco_ps)}",
           "-o", str(vvp)] + [str(f) for f in RTL]
    r = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if r.returncode != 0 or not vvp.exists():
        raise SystemExit("iverilog failed:\n" + r.stdout)
    return vvp


def spice_text(vvp, ck0, ck180, rst_n, d, word_clk, vdd="vdd", prefix="cosim", edge=EDGE):
    """SPICE lines that put the co-simulation between the given analog nets.

    d lists the eight analog nets for d[0]..d[7]; vdd is a number or the name of a .param
    (default the corner header's vdd). Digital nets and models are named after prefix."""
    if len(d) != 8:
        raise ValueError("d needs eight nets, d[0] first")
    p = prefix
    v = f"{{{vdd}}}" if isinstance(vdd, str) else f"{vdd:g}"
    vh = f"{{{vdd}/2}}" if isinstance(vdd, str) else f"{vdd / 2:g}"
    din = [f"{p}_rst_n", f"{p}_ck180", f"{p}_ck0"]                      # ain = {rst_n, ck180, ck0}
    dout = [f"{p}_wclk"] + [f"{p}_d{i}" for i in range(7, -1, -1)]      # dout = {word_clk, d[7:0]}
    aout = [word_clk] + [d[i] for i in range(7, -1, -1)]
    return "\n".join([
        f"* tx_cosim co-simulation: Icarus through d_cosim ({Path(vvp).name})",
        f"a{p}_adc [ {rst_n} {ck180} {ck0} ] [ {' '.join(din)} ] {p}_adc",
        f"a{p}_dut [ {' '.join(din)} ] [ {' '.join(dout)} ] {p}_vlog",
        f"a{p}_dac [ {' '.join(dout)} ] [ {' '.join(aout)} ] {p}_dac",
        f".model {p}_adc adc_bridge in_low={vh} in_high={vh} rise_delay=1e-12 fall_delay=1e-12",
        f".model {p}_vlog d_cosim simulation=\"ivlng\" sim_args=[\"{Path(vvp).resolve()}\"] delay=1e-12",
        f".model {p}_dac dac_bridge out_low=0 out_high={v} out_undef={vh} input_load=1e-15"
        f" t_rise={edge:g} t_fall={edge:g}",
        ""])


def prbs7_bits(n, seed=0x7F):
    """The first n bits of PRBS7 as rtl/prbs.sv sends them; seed bit j is b[j]."""
    b = [(seed >> j) & 1 for j in range(7)]
    while len(b) < n:
        b.append(b[-6] ^ b[-7])
    return b[:n]


def prbs7_words(n, seed=0x7F):
    """The first n 16-bit words of rtl/prbs.sv (word bit i = b[16k + i])."""
    b = prbs7_bits(16 * n, seed)
    return [sum(b[16 * k + i] << i for i in range(16)) for k in range(n)]
