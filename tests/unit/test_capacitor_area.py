"""Capacitor area generator: netlist parser"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "doc"))
import capacitor_area as ca   # noqa: E402

CASE = ROOT / "tests" / "cases" / "capacitors.sp"
PARAMS = {"cap_scale": 1.0, "wire_scale": 1.0, "wire_scale_group": 1.0}


def listed():
    cells = ca.parse(CASE.read_text())
    count = ca.copies(cells, "top")
    return ca.capacitors(cells, count, PARAMS, {"decap"})


# expressions

def test_numbers_with_suffixes():
    print("5p, 1.5meg, 2e-3u and 10fF read as SPICE numbers")
    assert ca.evaluate("5p", {}) == pytest.approx(5e-12)
    assert ca.evaluate("1.5meg", {}) == pytest.approx(1.5e6)
    assert ca.evaluate("2e-3u", {}) == pytest.approx(2e-9)
    assert ca.evaluate("10fF", {}) == pytest.approx(10e-15)


def test_expression_with_parameters():
    print("{20p*cap_scale} at cap_scale 0.85")
    assert ca.evaluate("{20p*cap_scale}", {"cap_scale": 0.85}) == pytest.approx(17e-12)


def test_unknown_parameter_fails():
    print("an unknown parameter must fail, not read as zero")
    with pytest.raises(ca.ParseError):
        ca.evaluate("{20p*nokit_scale}", {})


# subcircuits

def test_copies_through_the_levels():
    cells = ca.parse(CASE.read_text())
    count = ca.copies(cells, "top")
    print(f"copies: {dict(count)}")
    assert count["pair"] == 1
    assert count["decap"] == 4


def test_designed_capacitors_largest_first():
    rows = listed()
    print("listed: " + ", ".join(f"{r['name']} {r['value']:.3g} x {r['count']}" for r in rows))
    assert [r["name"] for r in rows] == ["Cbig", "Cnamed", "Csmall", "Cunit"]
    values = {r["name"]: r["value"] for r in rows}
    assert values["Cbig"] == pytest.approx(5e-12)
    assert values["Cnamed"] == pytest.approx(1.5e-12)
    assert values["Csmall"] == pytest.approx(40e-15)
    assert values["Cunit"] == pytest.approx(6e-15)


def test_counts_include_the_multiplier():
    rows = {r["name"]: r for r in listed()}
    print(f"Cbig x {rows['Cbig']['count']}, Cnamed x {rows['Cnamed']['count']}")
    assert rows["Cbig"]["count"] == 4
    assert rows["Cnamed"]["count"] == 8


def test_continuation_keeps_the_nodes():
    rows = {r["name"]: r for r in listed()}
    print(f"Cunit nodes {rows['Cunit']['nodes']}")
    assert rows["Cunit"]["nodes"] == ["a", "b"]


def test_wire_loads_are_left_out():
    names = [r["name"] for r in listed()]
    print(f"names: {names}")
    assert not [n for n in names if n.startswith("Cw_")]


def test_unreadable_capacitor_fails():
    print("a capacitor line with no value must fail")
    with pytest.raises(ca.ParseError):
        ca.parse(".subckt bad a b\nC1 a b\n.ends bad\n")


def test_missing_ends_fails():
    print("a subcircuit with no .ends must fail")
    with pytest.raises(ca.ParseError):
        ca.parse(".subckt bad a b\nC1 a b 1p\n")
