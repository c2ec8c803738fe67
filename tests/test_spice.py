# ------------------------------------------------------------------
# test_spice.py   ngspice session values and raised errors
# ------------------------------------------------------------------

import os
import subprocess
import sys
import textwrap

import pytest

from plaquant import spice

DIVIDER = """* divider: 1.8 V over 1 k and 2 k
v1 a 0 dc 1.8
r1 a b 1k
r2 b 0 2k
"""


def indent(body, spaces):
    return "\n".join(" " * spaces + line for line in textwrap.dedent(body).strip("\n").split("\n"))


# Each case runs in its own Python process, as a bench does: libngspice keeps one circuit store a process.
def run(body):
    """Run `body` (statements using ng, DECK, Session, SpiceError) inside a session in a fresh process."""
    code = "from plaquant.spice import Session, SpiceError\n" + f"DECK = {DIVIDER!r}\n" + "with Session() as ng:\n" + indent(body, 4) + "\n"
    env = {k: v for k, v in os.environ.items() if k != "SPICE_USERINIT_DIR"} | {"PYTHONPATH": os.getcwd()}
    return subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, env=env, timeout=60, cwd=os.getcwd())


def test_a_good_deck_gives_the_divider_voltage():
    done = run("""
        ng.load(DECK)
        ng.cmd("op")
        print("vb", ng.vector("v(b)")[0])
        ng.cmd("alter v1 dc=0.9")
        ng.cmd("op")
        print("vb2", ng.vector("v(b)")[0])
        ng.cmd("tran 1n 10n")
        print("m", ng.measure("meas tran vavg avg v(b) from=1n to=9n"))
    """)
    assert done.returncode == 0, done.stderr
    values = dict(line.split() for line in done.stdout.split("\n") if line)
    assert float(values["vb"]) == pytest.approx(1.2, rel=1e-6)
    assert float(values["vb2"]) == pytest.approx(0.6, rel=1e-6)
    assert float(values["m"]) == pytest.approx(0.6, rel=1e-6)


def expect_raise(body, words):
    done = run("try:\n" + indent(body, 4) + "\nexcept SpiceError as error:\n    print('RAISED', error)\nelse:\n    print('NO ERROR')")
    assert done.returncode == 0, done.stderr
    assert "RAISED" in done.stdout, done.stdout
    for word in words:
        assert word.lower() in done.stdout.lower(), done.stdout


def test_a_deck_with_an_unknown_model_raises():
    expect_raise("ng.load(DECK + 'x9 a 0 no_such_subcircuit\\n'); ng.cmd('op')", ["failed"])


def test_a_deck_with_a_bad_line_raises():
    expect_raise("ng.load(DECK + 'r3 b\\n'); ng.cmd('op')", ["failed"])


def test_a_failed_measure_raises_not_an_old_value():
    expect_raise("""
        ng.load(DECK)
        ng.cmd("tran 1n 10n")
        ng.measure("meas tran tx when v(b)=5 rise=1")
    """, ["tx"])


def test_a_missing_vector_raises():
    expect_raise("ng.load(DECK); ng.cmd('op'); ng.vector('v(nowhere)')", ["no vector"])


def test_an_unknown_command_raises():
    expect_raise("ng.load(DECK); ng.cmd('frobnicate 3')", ["failed"])


def test_a_deck_without_a_title_raises():
    expect_raise("ng.load('')", ["title"])


def test_a_non_converging_transient_raises():
    # a loop of two ideal inverting sources with no solution: ngspice cannot find an operating point
    expect_raise("""
        ng.load('* no solution\\nb1 a 0 v = 1 + v(a)\\nr1 a 0 1k\\n')
        ng.cmd('op')
    """, ["failed"])


def test_two_sessions_at_once_are_refused():
    expect_raise("Session()", ["already open"])


def test_a_stale_message_at_a_pause_passes_and_a_stopped_analysis_fails():
    # ngspice prints the first failed Newton attempt of a gmin-stepped operating point at the first pause
    paused = ["32: condition met: stop  when time > 3.5e-09", "doAnalyses: Too many iterations without convergence",
              "tran simulation interrupted"]
    assert spice.errors(paused) == []
    assert spice.errors(["doAnalyses: pause requested", "simulation interrupted"]) == []
    aborted = ["doAnalyses: Too many iterations without convergence", "tran simulation(s) aborted"]
    assert len(spice.errors(aborted)) == 2 and "aborted" in spice.errors(aborted)[0]
    assert spice.errors(["doAnalyses: Timestep too small"]) == ["doAnalyses: Timestep too small [nothing after it]"]
