# ------------------------------------------------------------------
# test_crossings.py   the crossings table from signoff's results
# ------------------------------------------------------------------

import random

import pytest

from plaquant import crossings
from plaquant.crossings import CrossingsError

ROWS = {
    "phi_or_margin": {"name": "phi_or_margin", "about": "encoder: phi-OR margin", "min": 150, "unit": "ps"},
    "encoder_done": {"name": "encoder_done", "about": "encoder: done", "max": 2000, "unit": "ps", "stretch": True},
    "trim_residual": {"name": "trim_residual", "about": "trim: residual", "min": -12, "max": 12, "unit": "mV"},
}
LINES = [
    "| encoder: phi-OR margin | at least 150 | 142.5 | ps | fast_hot_low | 142.5 | 142.5 | missed on the schematic |",
    "| encoder: done | at most 2000 | 2101 | ps | fast_hot_low | 2101 | 2101 | missed on the schematic (stretch) |",
    "| trim: residual | at least -12, at most 12 | -3.5 | mV | fast_hot_low sample 2 | -3.5 | 2.9 | met on the schematic |",
]
HEAD = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]


def write(path, lines):
    path.write_text("\n".join(HEAD + lines) + "\n")
    return path


@pytest.mark.parametrize("seed", [0, 1, 2])
def test_table_is_read_by_row_in_any_order(tmp_path, seed):
    lines = list(LINES)
    random.Random(seed).shuffle(lines)
    found = crossings.read_table(write(tmp_path / "table.md", lines), ROWS)
    assert found["phi_or_margin"] == {"worst": "142.5", "unit": "ps", "status": "missed on the schematic"}
    assert found["trim_residual"]["worst"] == "-3.5"
    assert crossings.verdict(found["phi_or_margin"]["status"]) == "missed"
    assert crossings.verdict(found["encoder_done"]["status"]) == "printed, missed"
    assert crossings.verdict(found["trim_residual"]["status"]) == "met"


def test_verdicts_of_every_status():
    assert crossings.verdict("met on the schematic") == "met"
    assert crossings.verdict("met on the schematic (stretch)") == "printed"
    assert crossings.verdict("measured on the schematic (stretch)") == "printed"
    assert crossings.verdict("missed on the schematic") == "missed"
    assert crossings.verdict("failed: no figure") == "missed"


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(CrossingsError, match="no such file"):
        crossings.read_table(tmp_path / "absent.md", ROWS)
    (tmp_path / "a.md").write_text("| Name | Value |\n|---|---|\n| x | 1 |\n")
    with pytest.raises(CrossingsError, match="not signoff's result table"):
        crossings.read_table(tmp_path / "a.md", ROWS)
    with pytest.raises(CrossingsError, match="7 cells"):
        crossings.read_table(write(tmp_path / "b.md", [LINES[0].rsplit("|", 2)[0] + "|"]), ROWS)
    with pytest.raises(CrossingsError, match="does not hold"):
        crossings.read_table(write(tmp_path / "c.md", [LINES[0].replace("phi-OR margin", "something else")]), ROWS)


CORNERS = [{"name": "slow_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"},
           {"name": "fast_hot_low", "process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"}]


def test_render_marks_and_lists_the_missed_rows_only(monkeypatch):
    monkeypatch.setattr(crossings, "GROUPS", [("Encoder", ["phi_or_margin", "encoder_done"]), ("Trim", ["trim_residual"])])
    monkeypatch.setattr(crossings, "RAMP200_ROWS", ["trim_residual"])
    fast = {"phi_or_margin": {"worst": "142.5", "unit": "ps", "status": "missed on the schematic"},
            "encoder_done": {"worst": "2101", "unit": "ps", "status": "missed on the schematic (stretch)"},
            "trim_residual": {"worst": "-3.5", "unit": "mV", "status": "met on the schematic"}}
    slow = {name: dict(result, status="met on the schematic") for name, result in fast.items()}
    text, missed = crossings.render(CORNERS, ROWS, {"slow_cold": slow, "fast_hot_low": fast},
                                    {"0.45": {"trim_residual": fast["trim_residual"]}, "0.55": None}, "a run")
    assert missed == ["phi_or_margin at fast_hot_low: 142.5 ps", "ramp200 at duty 0.55: the run left no result"]
    assert "| fast_hot_low | 142.5 **missed** | 2101 (over its budget) |" in text
    assert "| slow_cold | 142.5 | 2101 |" in text
    assert "| limit | ≥ 150 ps | ≤ 2000 ps (printed) |" in text
    assert "| slow_cold | ss | 1.62 | -40 | high |" in text


def test_a_run_without_result_is_listed_whole(monkeypatch):
    monkeypatch.setattr(crossings, "GROUPS", [("Encoder", ["phi_or_margin"])])
    monkeypatch.setattr(crossings, "RAMP200_ROWS", ["phi_or_margin"])
    ok = {"phi_or_margin": {"worst": "200", "unit": "ps", "status": "met on the schematic"}}
    text, missed = crossings.render(CORNERS, ROWS, {"slow_cold": ok, "fast_hot_low": None}, {"0.45": ok, "0.55": ok}, "a run")
    assert missed == ["phi_or_margin at fast_hot_low: the run left no result"]
    assert "| fast_hot_low | no result |" in text


def test_runs_sweep_the_corners_and_the_duty_ends():
    found = crossings.runs(CORNERS, 2)
    assert [label for label, _, _ in found] == ["slow_cold", "fast_hot_low", "slow_hot duty 0.45", "slow_hot duty 0.55"]
    assert found[1][2][-6:] == ["--corner", "fast_hot_low", "-j", "2", "--out", "build/crossings/fast_hot_low"]
    assert "--corner" not in found[2][2] and found[2][2][3:6] == ["ramp200", "--at", "duty=0.45"]


def test_the_committed_configuration_holds_every_row_shown():
    corners, rows = crossings.read_config()
    shown = [n for _, names in crossings.GROUPS for n in names] + crossings.RAMP200_ROWS
    assert set(shown) <= set(rows)
    assert len(corners) == 10


def test_bad_arguments():
    assert crossings.main([]) == 2
    assert crossings.main(["nonsense"]) == 2
    assert crossings.main(["table", "--jobs"]) == 2
