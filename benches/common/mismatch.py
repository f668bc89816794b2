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


def logical_lines(text):
    """Lines with their + continuations joined on."""
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not out or out[-1].lstrip().startswith("*"):
                raise ValueError(f"line {number}: continuation with no line to continue")
            out[-1] = f"{out[-1].rstrip()} {line[1:].strip()}"
        else:
            out.append(line)
    return out


def subcircuits(text):
    """Each subcircuit's header words and body lines by its lower-case name, in file order, and
    the lines outside them."""
    blocks, outside, name = {}, [], None
    for number, line in enumerate(logical_lines(text), 1):
        words = split_comment(line)[0].split()
        word = words[0].lower() if words else ""
        if word == ".subckt":
            if name is not None:
                raise ValueError(f"line {number}: .subckt inside subcircuit {name}")
            if len(words) < 2:
                raise ValueError(f"line {number}: .subckt without a name")
            name = words[1].lower()
            if name in blocks:
                raise ValueError(f"subcircuit {name} is defined twice")
            blocks[name] = dict(header=words, body=[])
        elif word == ".ends":
            if name is None:
                raise ValueError(f"line {number}: .ends outside a subcircuit")
            if len(words) > 1 and words[1].lower() != name:
                raise ValueError(f"line {number}: .ends {words[1]} closes subcircuit {name}")
            name = None
        elif word.startswith((".include", ".inc", ".lib")):
            raise ValueError(f"line {number}: {words[0]} left in the netlist; resolve it first")
        elif name is not None:
            blocks[name]["body"].append(line)
        else:
            outside.append(line)
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return blocks, outside


def instance(line):
    """Instance name and the index of its subcircuit's word in an X line's words, or None."""
    words = split_comment(line)[0].split()
    if not words or words[0][0] not in "xX":
        return None
    if "=" in words:
        raise ValueError(f"parameter with spaces around '=': {line.strip()!r}")
    names = [k for k, w in enumerate(words) if "=" not in w]
    if len(names) < 2:
        raise ValueError(f"instance without a subcircuit: {line.strip()!r}")
    return words, names[-1]


def copy_name(cell, path):
    return f"{cell}__{'_'.join(path)}"


def expand(text, root):
    """The hierarchy under subcircuit root with every instance, at every level, given its own
    copy of its subcircuit, named after the instance path below root (mux4__xa_xmuxr). Root
    keeps its name. Copies are written depth first in instance order, so the text, and a draw
    on it, does not depend on the order in which the netlist was gathered. Returns the text and
    the copies' names by path."""
    blocks, _ = subcircuits(text)
    root = root.lower()
    if root not in blocks:
        raise ValueError(f"no subcircuit {root}")
    out, names = [], {}

    def visit(cell, path, stack):
        if cell in stack:
            raise ValueError(f"subcircuit {cell} instantiates itself: {' > '.join(stack + [cell])}")
        own = copy_name(cell, path) if path else cell
        if own in names.values():
            raise ValueError(f"copy name {own} is given twice")
        names[tuple(path)] = own
        block, lines, below = blocks[cell], [], []
        for line in block["body"]:
            found = instance(line)
            if found is None:
                lines.append(line)
                continue
            words, k = found
            child = words[k].lower()
            if child not in blocks:
                raise ValueError(f"{cell}: {words[0]} instantiates unknown subcircuit {words[k]}")
            child_path = path + [words[0].lower()]
            words[k] = copy_name(child, child_path)
            lines.append(" ".join(words) + split_comment(line)[1])
            below.append((child, child_path))
        out.append(" ".join([".subckt", own] + block["header"][2:]))
        out.extend(lines)
        out.append(f".ends {own}")
        for child, child_path in below:
            visit(child, child_path, stack + [cell])

    visit(root, [], [])
    return "\n".join(out) + "\n", names


def expanded_device_count(text, root):
    """Devices under root counted through the hierarchy, each subcircuit's own device lines
    times the instances of it, without writing the copies."""
    blocks, _ = subcircuits(text)
    known = {}

    def count(cell, stack):
        if cell in stack:
            raise ValueError(f"subcircuit {cell} instantiates itself")
        if cell not in blocks:
            raise ValueError(f"unknown subcircuit {cell}")
        if cell not in known:
            total = 0
            for line in blocks[cell]["body"]:
                found = instance(line)
                if found is None:
                    total += bool(DEVICE.match(line))
                else:
                    total += count(found[0][found[1]].lower(), stack + [cell])
            known[cell] = total
        return known[cell]

    return count(root.lower(), [])


def renamed(text, old, new):
    """Subcircuit old's definition from text, under the name new."""
    blocks, _ = subcircuits(text)
    if old.lower() not in blocks:
        raise ValueError(f"no subcircuit {old}")
    block = blocks[old.lower()]
    return "\n".join([" ".join([".subckt", new] + block["header"][2:])] + block["body"]
                     + [f".ends {new}"]) + "\n"


def top_instances(deck):
    """Subcircuits placed at the deck's top level, one entry a placement."""
    placed, depth, control = [], 0, False
    for line in logical_lines(deck):
        words = split_comment(line)[0].split()
        word = words[0].lower() if words else ""
        if word.startswith((".control", ".endc")):
            control = word.startswith(".control")
        elif control:
            continue
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and instance(line) is not None:
            words, k = instance(line)
            placed.append(words[k].lower())
    return placed
