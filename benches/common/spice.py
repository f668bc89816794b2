"""Shared helpers for the project's ngspice benches.

Under `signoff`, a command bench gets $SIGNOFF_HEADER (models, .temp, .param vdd and the
corner's params) and $SIGNOFF_NETLIST (the listed cells). Run by hand, the same two files are
written here from the locked limits file and blocks/, so a bench deck is the same either way.
"""
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "tickcleantx.limits.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
OSDI = PDK / "models" / "osdi" / "bsimcmg.osdi"
CELLS = ["bias", "clkbuf8", "pi", "mux4", "rtlatch", "cmlmux", "bbpd", "sampler"]


def corner_params(name):
    """The corner's supply, temperature, process and params, from the locked limits file."""
    with open(LIMITS, "rb") as f:
        lim = tomllib.load(f)
    for c in lim["corner"]:
        if c["name"] == name:
            return c
    raise SystemExit(f"unknown corner {name}")


def header_text(corner, **at):
    """The same header that signoff writes for a corner, with `at` points overriding params."""
    c = corner_params(corner)
    p = dict(c.get("params", {}))
    p.update(at)
    lines = [f"* {corner}",
             f".include {PDK}/models/ngspice/7nm_{c['process'].upper()}.pm",
             ".option seed=1",
             f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in p.items()]
    return "\n".join(lines) + "\n"


def netlist_text(cells=CELLS, view="blocks"):
    """The listed cells, as signoff gathers them; view 'blocks/beh' gives the behavioural ones."""
    out = []
    for c in cells:
        out.append(f"* {c}\n" + (ROOT / view / f"{c}.sp").read_text())
    return "\n".join(out)


class Env:
    """Where a bench runs and what it includes: signoff's files when signoff runs it,
    otherwise files written for --corner (default tt) into build/<bench>/<corner>/."""

    def __init__(self, bench, corner=None, view="blocks", cells=CELLS, **at):
        if os.environ.get("SIGNOFF_HEADER"):
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            self.corner = corner or "tt"
            tag = self.corner + "".join(f"_{k}{v}" for k, v in at.items())
            if view != "blocks":
                tag += "_beh"
            self.dir = ROOT / "build" / bench / tag
            self.dir.mkdir(parents=True, exist_ok=True)
            self.header = self.dir / "header.spice"
            self.header.write_text(header_text(self.corner, **at))
            self.netlist = self.dir / "cells.spice"
            self.netlist.write_text(netlist_text(cells, view))
            self.vdd = corner_params(self.corner)["vdd"]
        self.dir.mkdir(parents=True, exist_ok=True)
        (self.dir / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"


def run(deck_path, cwd, timeout_steps=None):
    """Runs one deck in batch mode with one thread; returns its log text.

    A run fails (SystemExit) on an ngspice error, an abort, or a missing end of analysis:
    an ASAP7 abort can still exit 0, so the log is read, not only the exit code."""
    deck_path = Path(deck_path)
    log_path = deck_path.with_suffix(".log")
    r = subprocess.run(["ngspice", "-b", str(deck_path.name)], cwd=cwd,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = r.stdout
    log_path.write_text(log)
    bad = [l for l in log.splitlines()
           if re.search(r"(?i)\berror\b|timestep too small|aborted|singular matrix|fatal", l)
           and "no error" not in l.lower()]
    if r.returncode != 0 or bad:
        sys.stderr.write(log[-4000:])
        raise SystemExit(f"ngspice failed on {deck_path} (exit {r.returncode}): {bad[:3]}")
    return log


def measures(log, names):
    """Reads `name = value` measure lines; every name must be there (a failed .meas keeps an
    old value in ngspice, so a missing one is a failed run, never a number)."""
    out = {}
    for n in names:
        m = re.findall(rf"^\s*{re.escape(n)}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
        if not m:
            raise SystemExit(f"measure {n} missing from the log")
        out[n] = float(m[-1])
    return out


def read_wrdata(path):
    """Reads an ngspice wrdata file (pairs of time/value columns) into numpy arrays."""
    import numpy as np
    a = np.loadtxt(path)
    t = a[:, 0]
    return t, a[:, 1::2]
