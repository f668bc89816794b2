"""Device mismatch for bench netlists"""
import re

import numpy as np

SIGMA_VT = 0.010

# ASAP7 FinFET instance: name d g s b model, then parameters
DEVICE = re.compile(r"^\s*[Nn]\S*(\s|$)")
MODEL = re.compile(r"^[np]mos_\w+$", re.I)


def split_comment(line):
    m = re.search(r"\s[$;]", line)
    if m:
        return line[:m.start()], line[m.start():]
    return line, ""


def with_mismatch(text, seed, sigma=SIGMA_VT):
    """Returns the netlist with delvtrand on every device line, drawn in line order from
    numpy's generator at `seed`. A device line's m copies share its one value."""
    rng = np.random.default_rng(seed)
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        if not DEVICE.match(line):
            out.append(line)
            continue
        body, comment = split_comment(line)
        words = body.split()
        if len(words) < 6 or not MODEL.match(words[5]) or any("=" in w for w in words[:6]):
            raise ValueError(f"line {number}: not a device line of form "
                             f"'Nname d g s b model ...': {line.strip()!r}")
        if re.search(r"\bdelvtrand\s*=", body, re.I):
            raise ValueError(f"line {number}: already carries delvtrand: {line.strip()!r}")
        out.append(f"{body.rstrip()} delvtrand={rng.normal(0.0, sigma):.5f}{comment}")
    return "\n".join(out) + "\n"


def device_count(text):
    return sum(1 for line in text.splitlines() if DEVICE.match(line))


def by_subcircuit_name(text):
    """The netlist with its subcircuits sorted by name, lines outside them first. Values are
    drawn in line order, so a seed gives every device the same value whichever order the
    netlist was gathered in."""
    outside, blocks, block = [], [], None
    for number, line in enumerate(text.splitlines(), 1):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if block is not None:
                raise ValueError(f"line {number}: .subckt inside a subcircuit")
            block = [line]
        elif block is not None:
            block.append(line)
            if word == ".ends":
                blocks.append(block)
                block = None
        else:
            outside.append(line)
    if block is not None:
        raise ValueError(f"subcircuit {block[0].split()[1]} has no .ends")
    names = [b[0].split()[1].lower() for b in blocks]
    if len(set(names)) != len(names):
        raise ValueError("a subcircuit name appears twice")
    blocks.sort(key=lambda b: b[0].split()[1].lower())
    return "\n".join(outside + [line for b in blocks for line in b]) + "\n"
