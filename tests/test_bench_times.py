# ----------------------------------------------------------------------------
# test_bench_times.py
# Bench times read from a sign-off run folder
# ----------------------------------------------------------------------------

import os

import pytest

from arlen_sizer import cli
from arlen_sizer.bench_times import BenchTimeError, benches, report, runs

START = 1_800_000_000


def run(folder, bench, name, seconds, log=True):
    place = folder / "spec" / bench / name
    place.mkdir(parents=True)
    deck = place / "run.sp"
    deck.write_text("* deck\n")
    os.utime(deck, (START, START))
    if log:
        (place / "run.log").write_text("gm_ps = 5.1\n")
        os.utime(place / "run.log", (START + seconds, START + seconds))


# ---------------------------------------------------------------- sums and order
def test_each_bench_sums_its_runs_and_names_the_longest(tmp_path):
    run(tmp_path, "gm", "typical", 12)
    run(tmp_path, "gm", "ss_cold", 111)
    run(tmp_path, "gm", "typical_sample_1", 9)
    run(tmp_path, "tail", "typical", 3)
    lines = benches(runs(tmp_path))
    assert [(b.name, b.runs, b.seconds, b.longest.name) for b in lines] == [("gm", 3, 132, "ss_cold"),
                                                                            ("tail", 1, 3, "typical")]


@pytest.mark.parametrize("first, second", [(("linearity", 40), ("gm", 41)), (("gm", 41), ("linearity", 40))])
def test_the_longer_bench_comes_first_in_either_order(tmp_path, first, second):
    for bench, seconds in (first, second):
        run(tmp_path, bench, "typical", seconds)
    assert [b.name for b in benches(runs(tmp_path))] == ["gm", "linearity"]


@pytest.mark.parametrize("names", [("ss_cold", "tt_cold"), ("tt_cold", "ss_cold")])
def test_a_tie_goes_by_name_in_either_order(tmp_path, names):
    for name in names:
        run(tmp_path, "gm", name, 20)
    run(tmp_path, "supply", "typical", 40)
    lines = benches(runs(tmp_path))
    assert [b.name for b in lines] == ["gm", "supply"]
    assert lines[0].longest.name == "ss_cold"


def test_the_table_ends_with_the_total(tmp_path):
    run(tmp_path, "gm", "typical", 12)
    run(tmp_path, "tail", "typical", 3)
    text = report(tmp_path)
    assert text.splitlines()[1].split() == ["gm", "1", "12", "typical", "12"]
    assert text.splitlines()[-1].split() == ["all", "2", "15"]


# ---------------------------------------------------------------- refusals
def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(BenchTimeError, match="spec is missing"):
        runs(tmp_path / "absent")


def test_a_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(BenchTimeError, match="holds no run"):
        runs(tmp_path)


def test_a_run_without_its_log_fails(tmp_path):
    run(tmp_path, "gm", "typical", 12)
    run(tmp_path, "gm", "ss_cold", 0, log=False)
    with pytest.raises(BenchTimeError, match="gm run ss_cold has no run.log"):
        runs(tmp_path)


def test_a_log_older_than_its_deck_fails(tmp_path):
    run(tmp_path, "gm", "typical", -5)
    with pytest.raises(BenchTimeError, match="older than its run.sp"):
        runs(tmp_path)


def test_the_command_fails_in_one_line(tmp_path, capsys):
    assert cli.main(["bench-times", "--signoff", str(tmp_path)]) == 2
    assert capsys.readouterr().err.count("\n") == 1
