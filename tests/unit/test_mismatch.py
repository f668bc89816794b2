"""Mismatch rewrite of bench netlists"""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.common import mismatch   # noqa: E402

NETLIST = """\
* test cell
.subckt cell a b vdd vss
Nn1 a b vss vss nmos_lvt l=20n nfin=4
Np1 a b vdd vdd pmos_lvt l=20n nfin=4 m=2
nlow b a vss vss nmos_lvt l=20n nfin=1 $ lower-case name
R1 a b {800*res_scale}
Cw_a a vss {0.15f*cap_scale}
.param cu = 2.75f
.ends cell
"""


def values(text):
    return [float(x) for x in re.findall(r"delvtrand=([-0-9.e]+)", text)]


def test_every_device_line_gets_one_value():
    out = mismatch.with_mismatch(NETLIST, 1101).splitlines()
    for line in out:
        count = line.count("delvtrand=")
        assert count == (1 if line.lstrip()[:1] in "Nn" else 0), line
    assert sum("delvtrand=" in line for line in out) == 3


def test_other_lines_untouched():
    before = NETLIST.splitlines()
    after = mismatch.with_mismatch(NETLIST, 1101).splitlines()
    assert len(before) == len(after)
    for b, a in zip(before, after):
        if b.lstrip()[:1] not in "Nn":
            assert a == b


def test_value_before_inline_comment():
    line = [x for x in mismatch.with_mismatch(NETLIST, 7).splitlines() if x.startswith("nlow")][0]
    assert line.index("delvtrand=") < line.index("$")


def test_seed_repeats_and_differs():
    a = values(mismatch.with_mismatch(NETLIST, 1101))
    assert a == values(mismatch.with_mismatch(NETLIST, 1101))
    assert a != values(mismatch.with_mismatch(NETLIST, 2203))


def test_values_follow_the_seeded_normal():
    rng = np.random.default_rng(42)
    want = [round(rng.normal(0.0, 0.010), 5) for _ in range(3)]
    assert values(mismatch.with_mismatch(NETLIST, 42)) == pytest.approx(want, abs=1e-9)


def test_sigma_is_ten_millivolts():
    big = "\n".join(f"N{k} d g s b nmos_lvt l=20n nfin=1" for k in range(4000))
    v = np.array(values(mismatch.with_mismatch(big, 5)))
    assert len(v) == 4000
    assert 0.0095 < v.std() < 0.0105
    assert abs(v.mean()) < 0.0005


@pytest.mark.parametrize("line", [
    "Nbad a b vss nmos_lvt l=20n nfin=4",
    "Nbad a b vss vss l=20n nfin=4",
    "Nbad a b vss vss resistor_model",
    "Nbad a b vss vss nmos_lvt l=20n delvtrand=0.01",
    "Nbad",
])
def test_garbled_device_line_fails(line):
    with pytest.raises(ValueError):
        mismatch.with_mismatch(NETLIST + line + "\n", 1)


def test_device_count():
    assert mismatch.device_count(NETLIST) == 3


# per-instance copies (R29)

NESTED = """\
* two levels under a top
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends inv
.subckt buf a y vdd vss
Xi1 a m vdd vss inv
Xi2 m y vdd vss inv
Cw_m m vss {0.15f*cap_scale}
.ends buf
.subckt top a y1 y2 vdd vss
Xb1 a y1 vdd vss buf
Xb2 a y2 vdd vss buf
Xi3 a
+ n3 vdd vss inv
Nt n3 a vss vss nmos_lvt l=20n nfin=4
.ends top
"""


def subckt_values(text):
    """delvtrand values by subcircuit name, in line order."""
    out, name = {}, None
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            name = line.split()[1]
            out[name] = []
        elif name and "delvtrand=" in line:
            out[name].append(float(line.split("delvtrand=")[1].split()[0]))
    return out


def test_every_instance_refers_to_its_own_copy():
    text, names = mismatch.expand(NESTED, "top")
    assert names[()] == "top"
    assert names[("xb1", "xi2")] == "inv__xb1_xi2"
    defined = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert sorted(defined) == sorted(names.values())
    assert len(defined) == 1 + 2 + 4 + 1
    placed = re.findall(r"^X\S+ .* (\S+)$", text, re.M)
    assert sorted(placed) == sorted(n for n in names.values() if n != "top")


def test_two_instances_draw_differently():
    text, names = mismatch.expand(NESTED, "top")
    v = subckt_values(mismatch.with_mismatch(text, 5101))
    assert v["inv__xb1_xi1"] != v["inv__xb2_xi1"]
    assert v["inv__xb1_xi1"] != v["inv__xb1_xi2"]
    assert v["inv__xi3"] != v["inv__xb1_xi1"]
    assert len({x for values in v.values() for x in values}) == 2 * 5 + 1


def test_expanded_count_equals_a_hand_count():
    # top: Nt, Xi3 (2), two bufs of two invs each (2 x 2 x 2)
    text, _ = mismatch.expand(NESTED, "top")
    assert mismatch.device_count(text) == 1 + 2 + 8
    assert mismatch.expanded_device_count(NESTED, "top") == 11
    assert mismatch.expanded_device_count(NESTED, "buf") == 4


def test_one_seed_repeats_whatever_the_gathered_order():
    blocks = re.findall(r"^\.subckt.*?^\.ends \w+\n", NESTED, re.M | re.S)
    assert len(blocks) == 3
    a = mismatch.with_mismatch(mismatch.expand(NESTED, "top")[0], 5101)
    b = mismatch.with_mismatch(mismatch.expand("".join(blocks[::-1]), "top")[0], 5101)
    assert a == b
    assert a == mismatch.with_mismatch(mismatch.expand(NESTED, "top")[0], 5101)
    assert a != mismatch.with_mismatch(mismatch.expand(NESTED, "top")[0], 5209)


def test_parameters_after_the_subcircuit_stay():
    text, _ = mismatch.expand(NESTED.replace("Xb2 a y2 vdd vss buf", "Xb2 a y2 vdd vss buf k=2"),
                              "top")
    assert "Xb2 a y2 vdd vss buf__xb2 k=2" in text


@pytest.mark.parametrize("broken", [
    NESTED.replace("Xb2 a y2 vdd vss buf", "Xb2 a y2 vdd vss nobuf"),
    NESTED.replace("Xi2 m y vdd vss inv", "Xi2 m y vdd vss top"),
    NESTED.replace(".ends buf\n", ""),
    NESTED.replace(".ends top\n", ""),
    NESTED + ".subckt inv a y vdd vss\n.ends inv\n",
    NESTED + ".include other.sp\n",
])
def test_broken_hierarchy_fails(broken):
    with pytest.raises(ValueError):
        mismatch.expand(broken, "top")
    with pytest.raises(ValueError):
        mismatch.expanded_device_count(broken, "top")


def test_unknown_root_fails():
    with pytest.raises(ValueError):
        mismatch.expand(NESTED, "notop")


def test_renamed_copy_keeps_its_body():
    text, names = mismatch.expand(NESTED, "top")
    drawn = mismatch.with_mismatch(text, 7)
    alias = mismatch.renamed(drawn, names[("xb1",)], "buf")
    assert alias.splitlines()[0] == ".subckt buf a y vdd vss"
    assert "Xi1 a m vdd vss inv__xb1_xi1" in alias
    assert alias.splitlines()[-1] == ".ends buf"


def test_top_instances_of_a_deck():
    deck = ("* deck\n.subckt inner a\nXq a inv\n.ends inner\nXa 1 2 buf\nXb 3\n+ 4 buf k=1\n"
            "Xc 5 inv\n.control\nrun\n.endc\n.end\n")
    assert mismatch.top_instances(deck) == ["buf", "buf", "inv"]
