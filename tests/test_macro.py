# ------------------------------------------------------------------
# test_macro.py   macro netlist pins, trim wiring and tap parameters
# ------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from plaquant import trim

NETLIST = Path(__file__).resolve().parents[1] / "netlist" / "plaquant.spice"


def logical_lines():
    lines = []
    for raw in NETLIST.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    return lines


def test_pins_in_the_interfaces_order():
    subckt = next(line for line in logical_lines() if line.lower().startswith(".subckt plaquant"))
    pins = subckt.split()[2:]
    assert pins == (["vdd", "vss", "vin", "vrefh", "vrefl", "clk"] + [f"trim{n}" for n in range(45)]
                    + [f"dout{j}" for j in range(4)])


def comparators():
    found = {}
    for line in logical_lines():
        words = line.split()
        if words[0].lower().startswith("xc") and "comparator" in words:
            k = int(words[0][2:])
            found[k] = words
    return found


def test_fifteen_comparators_with_their_taps_and_trim_bits():
    found = comparators()
    assert sorted(found) == list(range(1, 16))
    for k, words in found.items():
        ports = words[1:11]
        assert ports[1] == f"t{k}"
        assert ports[3:6] == [f"trim{3 * k - 3}", f"trim{3 * k - 2}", f"trim{3 * k - 1}"]
        assert ports[6:8] == [f"th{k}", f"tl{k}"]
        assert words[11] == "comparator"


def test_per_tap_parameters_are_what_the_trim_fixture_reads():
    found = trim.macro_params(NETLIST)
    assert sorted(found) == list(range(1, 16))
    for k, words in comparators().items():
        params = {key: float(value) for key, value in (w.split("=", 1) for w in words[12:])}
        assert set(params) == {"wt", "cs_w"}, f"comparator {k}: {params}"
        assert found[k] == params, f"comparator {k}"
