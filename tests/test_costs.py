# ------------------------------------------------------------------
# test_costs.py   the per-bench cost table
# ------------------------------------------------------------------

import pytest

from plaquant import costs


def command_run(folder, count_line="conversions = 21", cpu_line="cpu_s = 61.5"):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"residual_worst_mv = 2.1\n{count_line}\n{cpu_line}\n# a comment\n")
    return folder


def deck_run(folder, count_line="cycles = 6", elapsed="7.878 "):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"phi_or_margin_ps = 230\n{count_line}\nTotal elapsed time (seconds) = {elapsed}\n"
                                    "Total analysis time (seconds) = 5.1\n")
    return folder


def test_a_command_run_reads_its_count_and_cpu(tmp_path):
    assert costs.read_run(command_run(tmp_path / "r"), "trim") == (21, 61.5, "cpu")


def test_a_deck_run_reads_ngspices_elapsed_time_not_its_analysis_time(tmp_path):
    assert costs.read_run(deck_run(tmp_path / "r"), "encoder_alone") == (6, 7.878, "elapsed")


def test_each_bench_has_its_own_count_name(tmp_path):
    with pytest.raises(costs.CostError, match="'cycles = N'"):
        costs.read_run(command_run(tmp_path / "r"), "encoder")   # prints conversions, not cycles


@pytest.mark.parametrize("count_line, cpu_line, message", [
    ("", "cpu_s = 3", "0 lines 'conversions = N'"),
    ("conversions = 3\nconversions = 4", "cpu_s = 3", "2 lines"),
    ("conversions = 3", "", "0 cpu_s lines"),
    ("conversions = 3", "cpu_s = nan", "CPU time"),
    ("conversions = three", "cpu_s = 3", "0 lines"),
])
def test_a_run_without_its_count_or_cpu_line_fails(tmp_path, count_line, cpu_line, message):
    with pytest.raises(costs.CostError, match=message):
        costs.read_run(command_run(tmp_path / "r", count_line, cpu_line), "trim")


def test_a_deck_without_rusage_fails(tmp_path):
    folder = tmp_path / "r"
    folder.mkdir()
    (folder / "run.log").write_text("cycles = 6\n")
    with pytest.raises(costs.CostError, match="elapsed-time"):
        costs.read_run(folder, "encoder_alone")


def test_a_folder_with_no_log_or_two_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(costs.CostError, match="0 of command.log"):
        costs.read_run(tmp_path / "empty", "trim")
    both = command_run(tmp_path / "both")
    (both / "run.log").write_text("x\n")
    with pytest.raises(costs.CostError, match="2 of command.log"):
        costs.read_run(both, "trim")


def test_rows_faults_and_clean_runs_are_told_apart_and_summed(tmp_path):
    root = tmp_path / "plaquant"
    command_run(root / "spec" / "trim" / "slow_temp_-40_sample_1", "conversions = 20", "cpu_s = 60")
    command_run(root / "spec" / "trim" / "slow_temp_85_sample_1", "conversions = 23", "cpu_s = 30")
    deck_run(root / "faults" / "f1" / "run" / "spec" / "encoder" / "tt_temp_85", "cycles = 40", "120")
    deck_run(root / "faults" / "clean-spec" / "run" / "spec" / "encoder" / "tt_temp_85", "cycles = 40", "60")
    (root / "spec" / "values.csv").write_text("row\n")
    folders = costs.run_folders(root)
    assert sorted(folders) == [("clean", "encoder"), ("f1", "encoder"), ("spec", "trim")]
    lines, total = costs.table([root])
    assert total == pytest.approx((60 + 30 + 120 + 60) / 60)
    trim = [line for line in lines if line.startswith("trim")]
    assert len(trim) == 1 and " 2 " in trim[0] and "20-23" in trim[0] and trim[0].rstrip().endswith("1.5")
    assert any("fault f1" in line and line.endswith("2.0 *") for line in lines)
    assert any("clean runs" in line and line.endswith("1.0 *") for line in lines)


def test_a_configuration_without_runs_fails(tmp_path):
    (tmp_path / "encoder").mkdir()
    with pytest.raises(costs.CostError, match="no run folder"):
        costs.table([tmp_path / "encoder"])


def test_main_writes_the_total_and_fails_on_a_bad_folder(tmp_path, capsys):
    root = tmp_path / "plaquant"
    command_run(root / "spec" / "model" / "tt_sample_1", "conversions = 13", "cpu_s = 90")
    total = tmp_path / "total.txt"
    assert costs.main(["--total", str(total), str(root)]) == 0
    assert total.read_text() == "1.5\n"
    assert "model" in capsys.readouterr().out
    command_run(root / "spec" / "model" / "tt_sample_2", "conversions = 13", "")
    assert costs.main([str(root)]) == 1
    assert "cpu_s" in capsys.readouterr().err


def test_a_decks_count_may_come_from_its_post_script_but_only_once(tmp_path):
    folder = deck_run(tmp_path / "r", count_line="", elapsed="255")
    (folder / "post.log").write_text("code_errors = 0\nconversions = 123\n")
    assert costs.read_run(folder, "ramp") == (123, 255.0, "elapsed")
    (folder / "run.log").write_text((folder / "run.log").read_text() + "conversions = 123\n")
    with pytest.raises(costs.CostError, match="2 lines"):
        costs.read_run(folder, "ramp")
