"""Pad-to-far-end transfer of the lane's channel"""
import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "benches" / "channel" / "channel.sp"
LIMITS = ROOT / "signoff" / "tickcleantx.limits.toml"

DF = 20e6              # ac step: the transfer's period in time is 1/DF = 50 ns
FMAX = 200e9
R_LOAD = 50.0          # driver load and receiver, per side
C_PAD = 150e-15        # pad per side, ESD included (x cap_scale)
C_RX = 150e-15         # bench receiver per side (a fixture, not scaled)


def corner_scales(corner):
    """res_scale and cap_scale of a corner from the limits file; 1, 1 for a made-up corner."""
    import tomllib
    if LIMITS.exists():
        with open(LIMITS, "rb") as f:
            for c in tomllib.load(f).get("corner", []):
                if c["name"] == corner:
                    p = c.get("params", {})
                    return float(p.get("res_scale", 1.0)), float(p.get("cap_scale", 1.0))
    return 1.0, 1.0


def deck(res_scale, cap_scale):
    """Two copies of the driver's output, each a Norton current into 50 ohm and the pad per side:
    one into the channel and the receiver, one into a matched 50 ohm per side (no channel)."""
    r = R_LOAD * res_scale
    c = C_PAD * cap_scale
    npts = int(round((FMAX - DF) / DF)) + 1
    text = f"* model: driver output into the channel and into a matched load\n.include {CHANNEL}\n"
    for tag, load in (("a", f"Xch pa na fa fna channel\nRfa fa 0 {R_LOAD}\nRfna fna 0 {R_LOAD}\n"
                              f"Cfa fa 0 {C_RX:g}\nCfna fna 0 {C_RX:g}\n"),
                      ("m", f"Rtm pm 0 {R_LOAD}\nRtnm nm 0 {R_LOAD}\n")):
        text += (f"I{tag}p 0 p{tag} dc 0.5 ac 0.5\nI{tag}n 0 n{tag} dc -0.5 ac 0.5 180\n"
                 f"Rs{tag}p p{tag} 0 {r:g}\nRs{tag}n n{tag} 0 {r:g}\n"
                 f"Cs{tag}p p{tag} 0 {c:g}\nCs{tag}n n{tag} 0 {c:g}\n" + load)
    text += f"""
.control
set num_threads=1
op
let dc_near = v(pa)-v(na)
let dc_far = v(fa)-v(fna)
let dc_match = v(pm)-v(nm)
print dc_near dc_far dc_match
ac lin {npts} {DF:g} {FMAX:g}
let zn = v(pa)-v(na)
let zf = v(fa)-v(fna)
let zm = v(pm)-v(nm)
wrdata model_ac.dat real(zn) imag(zn) real(zf) imag(zf) real(zm) imag(zm)
.endc
.end
"""
    return text


def _dc(log, name):
    for line in log.splitlines():
        if line.strip().startswith(name) and "=" in line:
            return float(line.split("=")[1])
    raise RuntimeError(f"{name} missing from the ngspice log")


def transfer(run_dir, corner):
    """Near-end and far-end transfers of the driver's current, each over the matched case's.

    Returns (f, near, far): near[0] and far[0] at DC, then DF, 2 DF, ... up to FMAX."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    path = run_dir / "model_ac.sp"
    path.write_text(deck(*corner_scales(corner)))
    out = run_dir / "model_ac.dat"
    if out.exists():
        out.unlink()
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, capture_output=True,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = proc.stdout + proc.stderr
    (run_dir / "model_ac.log").write_text(log)
    if proc.returncode != 0 or "error" in log.lower() or not out.exists():
        raise RuntimeError(f"ngspice ac run of the channel failed, see {run_dir}/model_ac.log")

    a = np.loadtxt(out)
    f = a[:, 0]
    if a.ndim != 2 or a.shape[1] != 12:
        raise RuntimeError(f"unexpected shape {a.shape} of the ac data")
    # wrdata writes a frequency column before every vector
    zn, zf, zm = (a[:, 4 * k + 1] + 1j * a[:, 4 * k + 3] for k in range(3))
    if len(f) < 1000 or abs(f[0] - DF) > 1e-3 * DF or not np.all(np.isfinite(a)):
        raise RuntimeError("ac transfer of the channel is not on the expected grid")
    dcn, dcf, dcm = (_dc(log, n) for n in ("dc_near", "dc_far", "dc_match"))
    f = np.r_[0.0, f]
    near = np.r_[dcn / dcm, zn / zm]
    far = np.r_[dcf / dcm, zf / zm]
    return f, near, far
