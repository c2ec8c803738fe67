# ------------------------------------------------------------------
# test_spread.py   offset mean and sigma per comparator
# ------------------------------------------------------------------

import math

import pytest

from plaquant import spread


def trim_run(folder, offsets):
    folder.mkdir(parents=True)
    lines = [f"offset_{k}_mv = {value:.4f}" for k, value in offsets.items()]
    (folder / "command.log").write_text("residual_worst_mv = 1.0\n" + "\n".join(lines) + "\nconversions = 22\n")


def test_known_mean_and_sigma():
    runs = [{k: 1.0 + k for k in range(1, 16)}, {k: 3.0 + k for k in range(1, 16)}, {k: 5.0 + k for k in range(1, 16)}]
    stats = spread.statistics(runs)
    assert stats[1] == pytest.approx((4.0, 2.0))        # 2, 4, 6: sigma with n - 1 is 2, not 1.63
    assert stats[15] == pytest.approx((18.0, 2.0))


def test_each_temperature_apart_and_the_budget_miss_named(tmp_path):
    folder = tmp_path / "trim"
    for sample, value in enumerate((0.0, 10.0), start=1):
        trim_run(folder / f"slow_temp_-40.0_sample_{sample}", {k: (value if k == 15 else 1.0 * sample) for k in range(1, 16)})
        trim_run(folder / f"slow_temp_85.0_sample_{sample}", {k: 2.0 * sample for k in range(1, 16)})
    lines = spread.report(folder)
    assert any(line.startswith("slow -40 C sigma") for line in lines)
    assert any(line.startswith("slow 85 C mean") and line.split()[5] == "3.00" for line in lines)
    assert lines[-1] == f"sigma over the 3.5 mV budget: 15 (slow -40 C, {10 / math.sqrt(2):.2f} mV)"


def test_a_run_missing_an_offset_or_alone_fails(tmp_path):
    trim_run(tmp_path / "trim" / "slow_temp_85.0_sample_1", {k: 1.0 for k in range(1, 15)})
    with pytest.raises(spread.SpreadError, match="not 1..15"):
        spread.report(tmp_path / "trim")
    trim_run(tmp_path / "one" / "slow_temp_85.0_sample_1", {k: 1.0 for k in range(1, 16)})
    with pytest.raises(spread.SpreadError, match="two at least"):
        spread.report(tmp_path / "one")


def test_main_fails_on_a_missing_folder(tmp_path, capsys):
    assert spread.main([str(tmp_path / "absent")]) == 1
    assert "spread:" in capsys.readouterr().err
