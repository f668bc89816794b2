"""Shared functions for the project's ngspice benches.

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


def netlist_text(cells=CELLS, view="blocks", beh=()):
    """The listed cells, as signoff gathers them; view 'blocks/beh' gives the behavioural ones,
    and cells named in `beh` take their behavioural view while the rest take `view`."""
    out = []
    for c in cells:
        v = "blocks/beh" if c in beh else view
        out.append(f"* {c} ({v})\n" + (ROOT / v / f"{c}.sp").read_text())
    return "\n".join(out)


class Env:
    """Where a bench runs and what it includes: signoff's files when signoff runs it,
    otherwise files written for --corner (default tt) into build/<bench>/<corner>/."""

    def __init__(self, bench, corner=None, view="blocks", cells=CELLS, beh=(), **at):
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
            elif beh:
                tag += "_beh_" + "_".join(sorted(beh))
            self.dir = ROOT / "build" / bench / tag
            self.dir.mkdir(parents=True, exist_ok=True)
            self.header = self.dir / "header.spice"
            self.header.write_text(header_text(self.corner, **at))
            self.netlist = self.dir / "cells.spice"
            self.netlist.write_text(netlist_text(cells, view, beh))
            self.vdd = corner_params(self.corner)["vdd"]
        self.dir.mkdir(parents=True, exist_ok=True)
        (self.dir / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"


# Integration settings of the transistor decks. rshunt: 1 Gohm from every node to ground (under a
# nanoampere at 0.7 V) gives the nodes behind off switches and closed pass gates a DC path, so the
# operating point converges
OPTIONS = ".options method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 chgtol=1e-16 rshunt=1e9\n"


CPU = []        # (run name, CPU seconds) of every ngspice process this bench ran


def _reap(proc, name):
    """Waits for a child and books its own CPU time (user + system) under name."""
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    CPU.append((name, usage.ru_utime + usage.ru_stime))
    return proc.returncode


BAD_LINE = r"(?i)\berror\b|timestep too small|aborted|fatal"


def run(deck_path, cwd, timeout_steps=None):
    """Runs one deck in batch mode with one thread; returns its log text.

    A run fails (SystemExit) on an ngspice error, an abort, or a missing end of analysis:
    an ASAP7 abort can still exit 0, so the log is read, not only the exit code."""
    deck_path = Path(deck_path)
    log_path = deck_path.with_suffix(".log")
    proc = subprocess.Popen(["ngspice", "-b", str(deck_path.name)], cwd=cwd,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = proc.stdout.read()
    returncode = _reap(proc, deck_path.name)
    log_path.write_text(log)
    # "singular matrix" alone is a warning that gmin stepping may recover from; a run that does
    # not recover ends in an error line or an abort, and a missing measure or vector fails later
    bad = [l for l in log.splitlines()
           if re.search(BAD_LINE, l)
           and "no error" not in l.lower()]
    if returncode != 0 or bad:
        sys.stderr.write(log[-4000:])
        raise SystemExit(f"ngspice failed on {deck_path} (exit {returncode}): {bad[:3]}")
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


def _with_include(text, name):
    lines = text.splitlines()
    lines.insert(1, f".include {name}")
    return "\n".join(lines) + "\n"


_NODESET_FAILED = set()      # guesses whose .nodeset start failed once in this process


def run_tran(deck_path, cwd, nodeset=None):
    """Runs a transient deck whose operating point needs help. Returns (log, the start file).

    With `nodeset` (an operating point, or a guess of one, for the same circuit), the transient
    starts from it as a .nodeset; if that start fails, no operating point is solved: the
    transient starts from the same values as initial conditions (uic) and settles during its
    own start-up time, which the benches leave out of every measurement. Without `nodeset`, an
    operating point of the circuit alone is found first (source stepping finds it where the
    transient's own start does not), and every node's voltage from it is the .nodeset."""
    deck_path = Path(deck_path)
    text = deck_path.read_text()
    if nodeset and Path(nodeset) not in _NODESET_FAILED:
        deck_path.write_text(_with_include(text, Path(nodeset).resolve()))
        try:
            return run(deck_path, cwd), Path(nodeset)
        except SystemExit as e:
            _NODESET_FAILED.add(Path(nodeset))
            sys.stderr.write(f"start from {nodeset} failed ({e}); starting from it with uic"
                             " (and so for the later runs of this guess)\n")
    if nodeset:
        ic_path = deck_path.with_name(deck_path.stem + "_ic.sp").resolve()
        ic_path.write_text(Path(nodeset).read_text().replace(".nodeset", ".ic", 1))
        lines = [l + " uic" if l.strip().lower().startswith(".tran") else l
                 for l in text.splitlines()]
        deck_path.write_text(_with_include("\n".join(lines), ic_path))
        return run(deck_path, cwd), Path(nodeset)
    body, in_ctl = [], False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".control"):
            in_ctl = True
        if not in_ctl and not low.startswith((".tran", ".save", ".end")):
            body.append(line)
        if low.startswith(".endc"):
            in_ctl = False
    op_path = deck_path.with_name(deck_path.stem + "_op.sp")
    nodes = deck_path.stem + "_op_nodes.txt"
    op_path.write_text("\n".join(body) + f"\n.control\nop\nprint all > {nodes}\n.endc\n.end\n")
    run(op_path, cwd)
    ns = []
    for line in (Path(cwd) / nodes).read_text().splitlines():
        if "=" not in line:
            continue
        n, v = (x.strip() for x in line.split("=", 1))
        if "#" in n or "(" in n:
            continue
        ns.append(f"v({n})={float(v):.6g}")
    if not ns:
        raise SystemExit(f"operating point of {deck_path.name} gave no node voltages")
    ns_path = deck_path.with_name(deck_path.stem + "_nodeset.sp").resolve()
    ns_path.write_text(".nodeset " + "\n+ ".join(ns) + "\n")
    deck_path.write_text(_with_include(text, ns_path))
    return run(deck_path, cwd), ns_path


class Session:
    """One ngspice process in pipe mode, fed one command at a time, so that a transient can stop
    at a time, be read, have its sources altered and resume. Its CPU time is booked like run()'s.

    Each command is followed by an echo of a marker, and the reply is read up to that marker.
    A reply with an error line, or a process that ends, fails the session."""

    MARK = "session_command_done"

    def __init__(self, deck_path, cwd):
        self.deck = Path(deck_path)
        self.cwd = cwd
        self.log = []
        self.proc = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=cwd,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.cmd("echo session open")

    def cmd(self, line):
        self.proc.stdin.write(f"{line}\necho {self.MARK}\n")
        self.proc.stdin.flush()
        reply = []
        while True:
            out = self.proc.stdout.readline()
            if not out:
                self.close(failed=True)
                raise SystemExit(f"ngspice session on {self.deck.name} ended at `{line}`:\n"
                                 + "".join(reply[-20:]))
            if out.strip() == self.MARK:
                break
            reply.append(out)
        text = "".join(reply)
        self.log.append(f"> {line}\n{text}")
        bad = [l for l in reply if re.search(BAD_LINE, l) and "no error" not in l.lower()]
        if bad:
            self.close(failed=True)
            raise SystemExit(f"ngspice session on {self.deck.name} failed at `{line}`: {bad[:3]}")
        return text

    def run_to(self, t, first=False):
        """Runs (first call) or resumes the transient up to time t."""
        self.cmd("delete all")
        self.cmd(f"stop when time >= {t:.6e}")
        reply = self.cmd("run" if first else "resume")
        if "condition met" not in reply:
            self.close(failed=True)
            raise SystemExit(f"ngspice session on {self.deck.name}: no stop at {t:.4e} s"
                             f" (the transient ended early or never started):\n{reply[-1500:]}")
        return reply

    def finish(self):
        """Resumes the transient to its end."""
        self.cmd("delete all")
        self.cmd("resume")

    def close(self, failed=False):
        if self.proc.returncode is not None:
            return
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        self.log.append(self.proc.stdout.read())
        _reap(self.proc, self.deck.name)
        self.deck.with_suffix(".log").write_text("".join(self.log))
