import pytest

from skitra import typical


def make_run(build, bench, run="tt", values=None):
    folder = build / f"skitra.sim.{bench}" / "spec" / bench / run
    folder.mkdir(parents=True)
    values = values if values is not None else {name: 1.5 for name in typical.FIGURES[bench]}
    lines = [f"{name} = {value}" for name, value in values.items()]
    (folder / "run.log").write_text("Circuit: tank\npout_dbm = 9.0\n" + "\n".join(lines) + "\n")
    return folder


def test_last_value_under_each_name_is_taken(tmp_path):
    make_run(tmp_path, "driver", values={name: 11.8 for name in typical.FIGURES["driver"]})
    run, values = typical.bench_figures(tmp_path, "driver")
    assert run == "tt"
    assert values["pout_dbm"] == pytest.approx(11.8)


def test_post_log_counts(tmp_path):
    names = typical.FIGURES["tank"]
    folder = make_run(tmp_path, "tank", values={name: 2.0 for name in names[:-1]})
    (folder / "post.log").write_text(f"{names[-1]} = 3.58\n")
    assert typical.bench_figures(tmp_path, "tank")[1][names[-1]] == pytest.approx(3.58)


def test_missing_figure_fails(tmp_path):
    make_run(tmp_path, "tank", values={"fres_ghz": 1.8})
    with pytest.raises(typical.TypicalError, match="fcm_ghz"):
        typical.bench_figures(tmp_path, "tank")


@pytest.mark.parametrize("runs", [0, 2])
def test_run_count_other_than_one_fails(tmp_path, runs):
    for index in range(runs):
        make_run(tmp_path, "predrv", run=f"tt_{index}")
    with pytest.raises(typical.TypicalError, match="one run"):
        typical.bench_figures(tmp_path, "predrv")


def test_garbled_value_is_not_a_figure(tmp_path):
    values = {name: 1.0 for name in typical.FIGURES["predrv"]}
    folder = make_run(tmp_path, "predrv", values=values)
    (folder / "run.log").write_text("vcross_v = high\n")
    with pytest.raises(typical.TypicalError):
        typical.bench_figures(tmp_path, "predrv")


def test_record_lists_every_run(tmp_path):
    for bench, run, text in [("wake", "tt", "wake_us = 0.46\npd_ua = 0.2\n"), ("trim", "ss_hot", "code = 3\n"),
                             ("trim", "tt", "code = 7\n")]:
        folder = tmp_path / bench / run
        folder.mkdir(parents=True)
        (folder / ("command.log" if bench == "trim" else "post.log")).write_text(text)
    lines = typical.record(tmp_path)
    assert lines == ["trim ss_hot: code=3", "trim tt: code=7", "wake tt: wake_us=0.46, pd_ua=0.2"]


def test_record_needs_figures(tmp_path):
    with pytest.raises(typical.TypicalError):
        typical.record(tmp_path)
    (tmp_path / "wake" / "tt").mkdir(parents=True)
    (tmp_path / "wake" / "tt" / "post.log").write_text("wake: no wake.txt\n")
    with pytest.raises(typical.TypicalError):
        typical.record(tmp_path)
