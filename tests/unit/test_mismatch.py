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
