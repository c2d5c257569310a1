import pytest

from skitra import plots, runs

from test_runs import MODEL, TEMPLATE, TRANSISTORS


def recorded(path, first_line):
    balances, notes = runs.compare(["tt", "ff_cold"], MODEL, TRANSISTORS, TEMPLATE)
    path.write_text("\n".join([first_line, ""] + runs.compare_lines(balances, notes)) + "\n")
    return path


def test_model_compare_plot(tmp_path):
    source = recorded(tmp_path / "model_compare.txt", "# recorded by make model-compare at commit 0123abc: summary")
    assert plots.recorded_commit(source) == "0123abc"
    plots.model_compare(tmp_path / "model_compare.png", source)
    assert (tmp_path / "model_compare.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_model_compare_plot_needs_its_run(tmp_path):
    source = recorded(tmp_path / "model_compare.txt", "# summary of python3 -m skitra.runs compare")
    with pytest.raises(runs.RunsError, match="commit"):
        plots.model_compare(tmp_path / "model_compare.png", source)
    assert not (tmp_path / "model_compare.png").exists()


def test_unknown_plot_fails():
    with pytest.raises(SystemExit, match="unknown plot"):
        plots.main(["balance"])
