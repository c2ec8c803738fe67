# ------------------------------------------------------------------
# test_plots.py   the datasheet's plots: inputs found or refused
# ------------------------------------------------------------------

import pytest

from plaquant import plots


def write_log(folder, thresholds):
    folder.mkdir(parents=True)
    lines = ["dnl_worst_lsb = 0.0100"] + [f"threshold_{k}_mv = {v:.4f}" for k, v in thresholds.items()]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_a_model_runs_thresholds_are_read(tmp_path):
    write_log(tmp_path / "model" / "slow_sample_1", {k: 750 + 50 * k for k in range(1, 16)})
    got = plots.model_thresholds(tmp_path / "model" / "slow_sample_1" / "command.log")
    assert got[1] == pytest.approx(0.8) and got[15] == pytest.approx(1.5)


def test_a_run_with_a_threshold_missing_is_refused(tmp_path):
    write_log(tmp_path / "model" / "slow_sample_1", {k: 750 + 50 * k for k in range(1, 15)})
    with pytest.raises(plots.PlotError, match="not 1..15"):
        plots.model_thresholds(tmp_path / "model" / "slow_sample_1" / "command.log")


def test_the_linearity_plot_is_drawn_from_every_sample(tmp_path):
    for sample in (1, 2, 3):
        write_log(tmp_path / "model" / f"slow_sample_{sample}", {k: 750 + 50 * k + sample for k in range(1, 16)})
    write_log(tmp_path / "model" / "tt_sample_1", {k: 750 + 50 * k for k in range(1, 16)})
    assert plots.linearity_plot(tmp_path, tmp_path / "out" / "linearity.png") == 3
    assert (tmp_path / "out" / "linearity.png").stat().st_size > 1000


@pytest.mark.parametrize("plot", [plots.linearity_plot, plots.spectrum_plot, plots.transfer_plot, plots.clocks_plot])
def test_a_plot_without_its_runs_is_an_error(tmp_path, plot):
    with pytest.raises(plots.PlotError, match="no .* run"):
        plot(tmp_path, tmp_path / "x.png")


def test_the_command_fails_when_a_plot_cannot_be_drawn(tmp_path, capsys):
    assert plots.main([str(tmp_path), str(tmp_path / "out")]) == 1
    assert "no model run" in capsys.readouterr().err
