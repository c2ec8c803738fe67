# ------------------------------------------------------------------
# test_logic.py   trim_search bench's log, levels and run
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from plaquant import logic, tester

CASES = Path(__file__).resolve().parent / "cases"
CLEAN = (CASES / "logic_clean.log").read_text()
FAILING = (CASES / "logic_failing.log").read_text()


# ---- the log ---------------------------------------------------------------------------------------------

def test_a_clean_log_gives_its_figures():
    figures, failed = logic.parse_log(CLEAN)
    assert figures == {"failures": 0, "reset_unknowns": 0, "searches": 1635, "neighbour_codes": 743,
                       "boundary_upper_fraction": pytest.approx(0.494), "residual_worst_mv": pytest.approx(2.6249)}
    assert failed == []


def test_a_failing_log_keeps_its_counts_and_lines():
    figures, failed = logic.parse_log(FAILING)
    assert (figures["failures"], figures["reset_unknowns"]) == (3, 2)
    assert failed[1].startswith("die 2 comparator 4: code 7, best 3")
    assert len(failed) == 3


def test_the_failure_count_is_not_taken_for_the_unknowns():
    figures, _ = logic.parse_log(CLEAN.replace("figure reset_unknowns 0", "figure reset_unknowns 5"))
    assert (figures["failures"], figures["reset_unknowns"]) == (0, 5)


@pytest.mark.parametrize("garble, message", [
    (lambda t: t.replace("end\n", ""), "did not reach its end"),
    (lambda t: t + "trailing words\n", "after the bench's end"),
    (lambda t: "VCD info: dumpfile\n" + t, "not understood"),
    (lambda t: t.replace("figure searches 1635\n", ""), "no searches"),
    (lambda t: t.replace("figure failures 0\n", "figure failures 0\nfigure failures 0\n"), "given twice"),
    (lambda t: t.replace("figure failures 0", "figure failures none"), "not a number"),
    (lambda t: t.replace("figure failures 0", "figure failures 1.5"), "not a number"),
    (lambda t: t.replace("figure failures 0", "figure failures -1"), "not a count"),
    (lambda t: t.replace("figure residual_worst_mv 2.6249", "figure residual_worst_mv nan"), "not a count"),
    (lambda t: t.replace("figure failures 0", "figure fails 0"), "unknown figure"),
    (lambda t: "error can't open levels.txt\n", "the bench stopped"),
    (lambda t: "fail die 1 comparator 3: code 2, best 3\n" + t, "failure lines"),
    (lambda t: t.replace("searches 1635", "searches 0"), "no search"),
    (lambda t: "", "did not reach its end"),
])
def test_a_garbled_log_fails(garble, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.parse_log(garble(CLEAN))


def test_a_failing_log_short_of_its_lines_fails():
    with pytest.raises(logic.LogicError, match="failure lines"):
        logic.parse_log(FAILING.replace("figure failures 3", "figure failures 4"))


def test_more_failures_than_shown_is_consistent():
    text = "".join(f"fail die 1 comparator {k % 15 + 1}: code 0, best 4\n" for k in range(logic.SHOWN))
    figures, failed = logic.parse_log(text + CLEAN.replace("figure failures 0", "figure failures 300"))
    assert figures["failures"] == 300 and len(failed) == logic.SHOWN


# ---- tools and levels --------------------------------------------------------------------------------------

@pytest.mark.parametrize("text, major", [("Icarus Verilog version 13.0 (stable) (v13_0)\n", 13),
                                         ("Icarus Verilog version 11.0 (stable) ()\n", 11)])
def test_the_icarus_version_is_read(text, major):
    assert logic.icarus_version(text) == major


def test_no_version_fails():
    with pytest.raises(logic.LogicError, match="no version"):
        logic.icarus_version("iverilog: command not found")


def test_the_levels_are_half_a_nominal_step_above_each_tap():
    lines = logic.levels_file().splitlines()
    assert len(lines) == tester.TAPS
    assert lines[0] == "1 0.802265000"            # 0.80 V + 4.53 mV / 2
    assert lines[14] == "15 1.502285000"          # 1.50 V + 4.57 mV / 2
    assert [int(line.split()[0]) for line in lines] == list(range(1, 16))


def test_a_larger_step_raises_the_level_by_half_of_it():
    steps = {**tester.NOMINAL_STEP_MV, 8: 6.51}
    low, high = logic.levels_file().splitlines()[7], logic.levels_file(steps).splitlines()[7]
    assert float(high.split()[1]) - float(low.split()[1]) == pytest.approx(1.0e-3, abs=1e-9)


# ---- the bench on the sources ------------------------------------------------------------------------------

def test_the_bench_passes_the_search_as_committed(tmp_path):
    figures, failed = logic.run(tmp_path)
    assert figures["failures"] == 0 and failed == []
    assert figures["reset_unknowns"] == 0
    assert figures["searches"] == 15 * (4 + 1 + 4 + 100)
    assert 0.35 < figures["boundary_upper_fraction"] < 0.65


def test_a_bench_that_does_not_compile_fails(tmp_path, monkeypatch):
    (tmp_path / "broken.sv").write_text("module broken; wire a = ; endmodule\n")
    monkeypatch.setattr(logic, "SOURCES", (str(tmp_path / "broken.sv"),))
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.run(tmp_path / "run")
