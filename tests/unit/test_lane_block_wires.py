"""One block's wire loads scaled in the lane's netlist"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.lane import lane   # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

NETLIST = """* two blocks
.subckt alpha a b vss
R1 a b 1k
Cw_a a vss {0.15f*wire_scale}
Cw_b b vss {cwl}
.ends alpha
.subckt beta a b vss
Cw_a a vss {0.15f*wire_scale}
.ends beta
Cw_top a vss {1f}
"""


def test_only_the_named_block_scales():
    print("scaling alpha's wire loads by 2")
    text, hits = lane.scale_wires(NETLIST, "alpha", 2)
    lines = text.splitlines()
    assert hits == 2
    assert "Cw_a a vss {(0.15f*wire_scale)*2}" in lines[3]
    assert lines[4] == "Cw_b b vss {(cwl)*2}"
    assert lines[7] == "Cw_a a vss {0.15f*wire_scale}"
    assert lines[9] == "Cw_top a vss {1f}"
    assert lines[2] == "R1 a b 1k"


def test_other_block_and_factor():
    print("scaling beta's wire loads by 0.5")
    text, hits = lane.scale_wires(NETLIST, "beta", 0.5)
    assert hits == 1
    assert "Cw_a a vss {(0.15f*wire_scale)*0.5}" in text.splitlines()[7]
    assert "{(cwl)" not in text


def test_unknown_block_fails():
    print("a block not in the netlist must fail")
    with pytest.raises(SystemExit):
        lane.scale_wires(NETLIST, "gamma", 2)


def test_block_without_wire_loads_fails():
    print("a block without Cw_ lines must fail")
    with pytest.raises(SystemExit):
        lane.scale_wires(".subckt delta a vss\nR1 a vss 1k\n.ends delta\n", "delta", 2)


def test_garbled_wire_load_fails():
    print("a Cw_ line without a braced value must fail")
    with pytest.raises(SystemExit):
        lane.scale_wires(".subckt delta a vss\nCw_a a vss 1f\n.ends delta\n", "delta", 2)


@pytest.mark.parametrize("block", ["rtlatch", "cmlmux", "clkbuf8"])
def test_group_blocks_have_wire_loads(block):
    print(f"the group block {block} has wire loads to scale")
    text = (ROOT / "blocks" / f"{block}.sp").read_text()
    scaled, hits = lane.scale_wires(text, block, 2)
    assert hits >= 6
    assert scaled.count(")*2}") == hits


def test_quiet_supplies_ramp_without_noise():
    print("lane supplies with and without their noise")
    quiet = lane.lane_supplies(0.665, quiet=True).splitlines()
    assert len(quiet) == 2
    assert all(line.startswith(("Vvdda vdda 0 PWL(0 0", "Vvddd vddd 0 PWL(0 0")) for line in quiet)
    assert all(line.endswith(" 0.665)") for line in quiet)
    noisy = lane.lane_supplies(0.665)
    words = [w for line in noisy.splitlines() if line.startswith("+ ") and line != "+ )"
             for w in line[2:].split()]
    values = [float(w) for w in words[1::2]][2:]
    assert len(values) > 500
    assert max(values) > 0.665 + 0.005 and min(values) < 0.665 - 0.005


def test_two_blocks_in_turn():
    print("two blocks scaled one after the other, each by its own factor")
    text, _ = lane.scale_wires(NETLIST, "alpha", 0.5)
    text, _ = lane.scale_wires(text, "beta", 2)
    lines = text.splitlines()
    assert lines[3] == "Cw_a a vss {(0.15f*wire_scale)*0.5}"
    assert lines[7] == "Cw_a a vss {(0.15f*wire_scale)*2}"
    assert lines[9] == "Cw_top a vss {1f}"
