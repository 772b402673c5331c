# ----------------------------------------------------------------------------
# test_yield.py
# Judge, statistics, sample files and runs of the yield
# ----------------------------------------------------------------------------

import contextlib
import io
import math
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from arlen_sizer import benches, cli, ngspice, yield_run
from arlen_sizer.ngspice import SimulationError
from arlen_sizer.yield_run import Sample, YieldError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "yield"
NOMINAL = 5.1


def copy_root(tmp_path):
    root = tmp_path / "root"
    shutil.copytree(ROOT / "benches", root / "benches")
    (root / "views" / "spice").mkdir(parents=True)
    shutil.copy(ROOT / benches.OTA, root / benches.OTA)
    return root


def samples_of(gms, vdd=1.08):
    return [Sample(vdd, seed, gm, None, int(yield_run.passes(gm, NOMINAL))) for seed, gm in enumerate(gms, 1)]


# ---------------------------------------------------------------- judge
@pytest.mark.parametrize("factor, passed", [(0.4999, False), (0.5, True), (1.0, True), (2.0, True), (2.0001, False)])
def test_the_window_holds_its_edges(factor, passed):
    assert yield_run.passes(factor * NOMINAL, NOMINAL) is passed


def test_the_judge_counts_the_case_file_as_labelled():
    # labelled by reading each record: seeds 1, 3 and 5 pass at 1.08 V, seeds 1 and 3 at 1.0 V
    nominal = benches.nominal_gm(CASES / "nominal.inc")
    found = yield_run.read_samples(CASES / "samples.csv")
    verdicts = {key: yield_run.passes(s.gm_ps, nominal) for key, s in found.items()}
    assert sorted(key for key, passed in verdicts.items() if passed) == [(1.0, 1), (1.0, 3), (1.08, 1), (1.08, 3),
                                                                         (1.08, 5)]
    assert yield_run.summarise(found.values(), 1.08, nominal).passing == 3
    assert yield_run.summarise(found.values(), 1.0, nominal).passing == 2
    assert all(s.in_window == verdicts[key] for key, s in found.items())


# ---------------------------------------------------------------- statistics
def test_wilson_bound_of_475_in_500():
    # z^2 = 3.841459, p = 0.95, centre 0.95 + 3.841459 / 1000 = 0.9538415,
    # spread 1.959964 * sqrt(0.95 * 0.05 / 500 + 3.841459 / 1e6) = 1.959964 * 0.0099419 = 0.0194858,
    # over 1 + 3.841459 / 500 = 1.0076829: (0.9538415 - 0.0194858) / 1.0076829 = 0.927232
    assert yield_run.wilson_lower(475, 500) == pytest.approx(0.927232, abs=2e-6)


def test_a_yield_of_899_in_1000_misses_the_bound():
    summary = yield_run.summarise(samples_of([NOMINAL] * 899 + [0.1] * 101), 1.08, NOMINAL)
    assert summary.share == pytest.approx(0.899)
    assert summary.wilson < summary.share < 0.9
    assert not summary.clears
    assert yield_run.verdict(summary).startswith("yield FAIL: at VDD 1.08 V")


@pytest.mark.parametrize("bound, cleared", [(0.8999, False), (0.9, True), (0.9001, True)])
def test_the_bound_clears_from_0_9_on(bound, cleared):
    assert yield_run.clears(bound) is cleared


def test_the_40_sample_row_at_90_percent():
    # P(X >= 36) of Binomial(40, 0.9): 91390 0.9^36 0.1^4 + 9880 0.9^37 0.1^3 + 780 0.9^38 0.1^2
    # + 40 0.9^39 0.1 + 0.9^40 = 0.205887 + 0.200323 + 0.142334 + 0.065693 + 0.014781 = 0.629018
    assert yield_run.row_probability(0.9) == pytest.approx(0.629018, abs=2e-6)


def test_the_40_sample_row_at_the_edges():
    assert yield_run.row_probability(1.0) == 1.0
    assert yield_run.row_probability(0.0) == 0.0
    with pytest.raises(YieldError, match="is not a share"):
        yield_run.row_probability(1.01)


def test_wilson_refuses_no_samples_and_no_share():
    with pytest.raises(YieldError, match="one sample or more"):
        yield_run.wilson_lower(0, 0)
    with pytest.raises(YieldError, match="is no share"):
        yield_run.wilson_lower(5, 4)


def test_sigma_of_ln_gm():
    # ln gm of 1 and e is 0 and 1, whose sample standard deviation is sqrt(1/2)
    assert yield_run.ln_sigma([1.0, math.e]) == pytest.approx(math.sqrt(0.5), rel=1e-12)
    with pytest.raises(YieldError, match="two samples or more"):
        yield_run.ln_sigma([1.0])
    with pytest.raises(YieldError, match="1 samples have gm <= 0"):
        yield_run.ln_sigma([1.0, 0.0, 2.0])


def test_median_shift():
    # median 5.61 over 5.1 is 1.1
    shift, percent = yield_run.median_shift([9.0, 5.61, 2.0], NOMINAL)
    assert shift == pytest.approx(math.log(1.1), rel=1e-12)
    assert percent == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_sample_in_either_order(order):
    samples = samples_of([4.0, 2.0, 7.5, 5.0])[::order]
    least, greatest = yield_run.extremes(samples)
    assert (least.seed, least.gm_ps) == (2, 2.0)
    assert (greatest.seed, greatest.gm_ps) == (3, 7.5)


@pytest.mark.parametrize("order", [1, -1])
def test_a_tie_names_the_lower_seed_in_either_order(order):
    least, greatest = yield_run.extremes(samples_of([3.0, 3.0])[::order])
    assert least.seed == 1 and greatest.seed == 1


def test_a_bench_flag_against_the_judge_is_counted():
    samples = [Sample(1.08, 1, 5.0, None, 1), Sample(1.08, 2, 0.1, None, 1), Sample(1.08, 3, 4.0, None, 1)]
    assert yield_run.summarise(samples, 1.08, NOMINAL).flag_disagreements == 1


def test_a_sample_of_negative_gm_fails_and_leaves_sigma_undefined():
    found = yield_run.summarise(samples_of([NOMINAL, -0.2, 4.0]), 1.08, NOMINAL)
    assert (found.passing, found.nonpositive, found.sigma_ln) == (2, 1, None)
    assert found.shift_ln == pytest.approx(math.log(4.0 / NOMINAL))
    assert "n/a" in yield_run.table_text([found])
    lines, passed = yield_run.model_verdict(yield_run.ModelCheck(0.2, -0.027), found)
    assert not passed and "1 samples at 1.08 V have gm <= 0" in lines[0]


# ---------------------------------------------------------------- model check
def summary(sigma=0.2, shift=-0.027, samples=500):
    found = yield_run.summarise(samples_of([NOMINAL, NOMINAL]), 1.08, NOMINAL)
    return replace(found, samples=samples, sigma_ln=sigma, shift_ln=shift)


@pytest.mark.parametrize("factor, passed", [(0.649, False), (0.651, True), (1.349, True), (1.351, False),
                                            (0.5, False), (2.0, False)])
def test_model_sigma_within_35_percent(factor, passed):
    predicted = yield_run.ModelCheck(0.2 * factor, -0.027)
    assert yield_run.model_verdict(predicted, summary())[1] is passed


@pytest.mark.parametrize("apart, passed", [(-0.0301, False), (-0.0299, True), (0.0299, True), (0.0301, False)])
def test_model_shift_within_its_band(apart, passed):
    predicted = yield_run.ModelCheck(0.2, -0.027 + apart)
    assert yield_run.model_verdict(predicted, summary())[1] is passed


def test_model_check_wants_the_full_sample_count():
    lines, passed = yield_run.model_verdict(yield_run.ModelCheck(0.2, -0.027), summary(samples=499))
    assert not passed
    assert "499 samples at 1.08 V, fewer than the 500" in lines[-1]


def test_model_check_without_the_binding_supply_fails():
    lines, passed = yield_run.model_verdict(yield_run.ModelCheck(0.2, -0.027), None)
    assert not passed and "1.08 V was not simulated" in lines[0]


# ---------------------------------------------------------------- sample files
HEADER = "vdd,seed,gm_ps,vos_mv,in_window\n"


@pytest.mark.parametrize("line, message", [
    ("1.08,7,5.1,,1,9", "6 columns where 5 are needed"),
    ("1.08,7,5.1,", "4 columns where 5 are needed"),
    ("1.08,7,5.1x,,1", "gm_ps '5.1x' is not a number"),
    ("1.08,7,nan,,1", "gm_ps 'nan' is not a number"),
    ("1.2,7,5.1,,1", "VDD '1.2' is not one of 1.08, 1 V"),
    ("1.08,0,5.1,,1", "seed '0' is not a whole number"),
    ("1.08,7,5.1,abc,1", "vos_mv 'abc' is not a number"),
    ("1.08,7,5.1,,2", "in_window '2' is neither 0 nor 1"),
    ("1.08,1,5.2,,1", "VDD 1.08 V seed 1 is there twice"),
])
def test_a_garbled_sample_line_stops_with_its_number(tmp_path, line, message):
    path = tmp_path / "samples.csv"
    path.write_text("# sources\n" + HEADER + "1.08,1,5.1,-3.2,1\n" + line + "\n")
    with pytest.raises(YieldError, match=rf"samples.csv, line 4: {re.escape(message)}"):
        yield_run.read_samples(path)


def test_a_sample_file_without_its_header_stops(tmp_path):
    path = tmp_path / "samples.csv"
    path.write_text("1.08,1,5.1,-3.2,1\n")
    with pytest.raises(YieldError, match="line 1: .* is not the header"):
        yield_run.read_samples(path)


def test_a_new_sample_file_gets_its_sources_and_header(tmp_path):
    path = tmp_path / "yield" / "samples.csv"
    assert yield_run.open_samples(path, "0123456789abcdef") == {}
    assert path.read_text() == yield_run.sources_line("0123456789abcdef") + HEADER


def test_samples_of_other_decks_are_refused(tmp_path):
    path = tmp_path / "samples.csv"
    path.write_text(yield_run.sources_line("0123456789abcdef") + HEADER)
    with pytest.raises(YieldError, match="other decks or another kit \\(digest 0123456789abcdef, now fedcba9876543210\\)"):
        yield_run.open_samples(path, "fedcba9876543210")


def test_a_sample_line_without_its_end_is_refused(tmp_path):
    path = tmp_path / "samples.csv"
    path.write_text(yield_run.sources_line("0123456789abcdef") + HEADER + "1.08,1,5.1,,1")
    with pytest.raises(YieldError, match="its last line has no end"):
        yield_run.open_samples(path, "0123456789abcdef")


def test_a_written_sample_reads_back(tmp_path):
    path = tmp_path / "samples.csv"
    samples = [Sample(1.08, 3, 4.961885, -2.67324, 1), Sample(1.0, 4, 11.5, None, 0)]
    path.write_text(HEADER + "".join(map(yield_run.record_line, samples)))
    assert list(yield_run.read_samples(path).values()) == samples


# ---------------------------------------------------------------- plan and decks
def test_plan_takes_each_supply_once():
    chosen, tasks = yield_run.plan([1.08, 1.0, 1.08], 3, 5)
    assert chosen == [1.08, 1.0]
    assert tasks == [(1.08, 5), (1.08, 6), (1.08, 7), (1.0, 5), (1.0, 6), (1.0, 7)]


@pytest.mark.parametrize("vdds, samples, first, message", [
    ([1.2], 3, 1, "VDD 1.2 V is not one of 1.08, 1 V"),
    ([1.08], 1, 1, "--samples 1 is below 2"),
    ([1.08], 3, 0, "--first-seed 0 is below 1"),
])
def test_plan_refuses(vdds, samples, first, message):
    with pytest.raises(YieldError, match=re.escape(message)):
        yield_run.plan(vdds, samples, first)


def test_a_task_deck_is_the_composed_deck_of_its_seed():
    deck = yield_run.decks(ROOT)[1.08]
    composed = benches.compose(ROOT / benches.GM_BENCH, [ROOT / benches.OTA], ROOT, vdd=1.08, mismatch=True, seed=7)
    assert yield_run.seeded(deck, 7) == composed


def test_a_deck_without_the_template_seed_is_refused():
    with pytest.raises(SimulationError, match="no line .option seed=1"):
        yield_run.seeded("title\n.end\n", 7)


def test_a_missing_nominal_stops_the_run(tmp_path):
    root = copy_root(tmp_path)
    (root / benches.NOMINAL).unlink()
    with pytest.raises(SimulationError, match=r"nominal.inc is missing; arlen-sizer nominal \(make nominal\) writes it"):
        yield_run.run(root, tmp_path / "build", tmp_path / "doc", samples=2)


def test_a_missing_nominal_fails_the_command_in_one_line(tmp_path, capsys):
    root = copy_root(tmp_path)
    (root / benches.NOMINAL).unlink()
    assert cli.main(["yield", "--root", str(root), "--build", str(tmp_path / "build"), "--samples", "2"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "make nominal" in error


def no_sample(*args, **kwargs):
    raise AssertionError("a sample ran before the run was refused")


@pytest.mark.parametrize("place", ["under a file", "a file"])
def test_an_output_folder_that_cannot_be_made_is_refused_before_any_sample(tmp_path, monkeypatch, capsys, place):
    monkeypatch.setattr(ngspice, "batch", no_sample)
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    out = blocker / "doc" if place == "under a file" else blocker
    assert cli.main(["yield", "--root", str(ROOT), "--build", str(tmp_path / "build"), "--samples", "2",
                     "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and f"the output folder {out} can't be written" in error
    assert not (tmp_path / "build" / "yield" / "samples.csv").exists()


@pytest.mark.parametrize("workers", ["0", "-1"])
def test_a_worker_count_below_one_is_refused_before_any_sample(tmp_path, monkeypatch, capsys, workers):
    monkeypatch.setattr(ngspice, "batch", no_sample)
    assert cli.main(["yield", "--root", str(ROOT), "--build", str(tmp_path / "build"), "--samples", "2",
                     "--out", str(tmp_path / "doc"), "--workers", workers]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and f"--workers {workers} is below 1" in error


def test_one_worker_is_taken(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(yield_run, "cluster", threads)
    monkeypatch.setattr(ngspice, "require", lambda: None)
    monkeypatch.setattr(ngspice, "batch", fake_batch())
    assert yield_run.run(ROOT, tmp_path / "build", tmp_path / "doc", samples=2, workers=1) == 1
    assert "4 samples on 2 threads" in capsys.readouterr().out


# ---------------------------------------------------------------- ngspice output of a sample
GOOD = "gm_ps = 4.96e+00\ngo_ps = 7.6e-02\ngm_in_window = 1.000000e+00\n"


def test_a_sample_reads_its_figures_with_or_without_offset():
    assert yield_run.read_figures(GOOD, 1.08, 3, "x.log") == Sample(1.08, 3, 4.96, None, 1)
    assert yield_run.read_figures(GOOD + "vos_mv = -2.5\n", 1.08, 3, "x.log").vos_mv == -2.5


@pytest.mark.parametrize("output, message", [
    ("", "printed no value for gm_ps"),
    (GOOD.replace("4.96e+00", "4.96e+0x0"), "figure gm_ps has no number"),
    (GOOD + "vos_mv = -2.5x\n", "figure vos_mv has no number"),
    (GOOD.replace("gm_in_window = 1.000000e+00", "gm_in_window = 5.0e-01"), "neither 0 nor 1"),
    (GOOD.replace("4.96e+00", "nan"), "figure gm_ps is nan"),
    ("Error: no such vector drive\n" + GOOD, "ngspice reported"),
])
def test_a_missing_or_garbled_output_fails_the_sample(output, message):
    with pytest.raises(SimulationError, match=rf"VDD 1.08 V seed 3: .*{message}.*; see x.log"):
        yield_run.read_figures(output, 1.08, 3, "x.log")


def test_a_failed_run_is_a_failed_sample_with_its_log(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "batch", lambda text, folder, name: "")
    kind, message, _ = yield_run.sample_task("t\n.option seed=1\n.end\n", 1.08, 9, tmp_path)
    assert kind == "failed"
    assert re.search(r"VDD 1.08 V seed 9: .*; see .*worker-process\d+/gm_1v08_seed9.log", message)


# ---------------------------------------------------------------- progress
def test_progress_without_a_terminal_prints_every_tenth():
    stream = io.StringIO()
    bar = yield_run.Progress(20, stream)
    for done in range(1, 21):
        bar.update(done, 0)
    lines = stream.getvalue().splitlines()
    assert len(lines) == 10
    assert [re.search(r"\] (\d+)/20", line).group(1) for line in lines] == [str(n) for n in range(2, 21, 2)]


def test_progress_on_a_terminal_redraws_one_line():
    class Terminal(io.StringIO):
        def isatty(self):
            return True

    stream = Terminal()
    bar = yield_run.Progress(3, stream)
    for done in range(1, 4):
        bar.update(done, 1)
    assert stream.getvalue().count("\r") == 3
    assert stream.getvalue().endswith("3/3 samples, 1 failed, 0 s\n")


# ---------------------------------------------------------------- runs on a cluster
@contextlib.contextmanager
def threads(workers, scheduler):
    """A cluster of threads in this process, which sees the fake ngspice."""
    from distributed import Client, LocalCluster

    with LocalCluster(n_workers=1, threads_per_worker=2, processes=False, dashboard_address=None) as local, \
            Client(local) as client:
        yield client, "2 threads"


def fake_batch(failing=(), crashing=()):
    def batch(text, folder, name="run", limit=600):
        seed = int(re.search(r"^\.option seed=(\d+)$", text, re.MULTILINE).group(1))
        vdd = float(re.search(r"^\.param vdd=(\S+)$", text, re.MULTILINE).group(1))
        if (vdd, seed) in failing:
            return "gm_ps = 4.9x\n"
        if (vdd, seed) in crashing:
            raise RuntimeError("fake crash")
        gm = 4.0 + 0.25 * seed - (vdd < 1.05)
        return f"gm_ps = {gm}\ngo_ps = 0.07\ngm_in_window = {int(yield_run.passes(gm, 5.102465))}\nvos_mv = {seed}\n"
    return batch


def test_a_failed_sample_fails_the_run_after_the_others(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(yield_run, "cluster", threads)
    monkeypatch.setattr(ngspice, "require", lambda: None)
    monkeypatch.setattr(ngspice, "batch", fake_batch(failing={(1.08, 3)}))
    build, out = tmp_path / "build", tmp_path / "doc"
    with pytest.raises(YieldError, match=r"1 of 8 samples failed, first VDD 1.08 V seed 3: figure gm_ps has no "
                                         r"number: .*gm_1v08_seed3.log"):
        yield_run.run(ROOT, build, out, samples=4)
    stored = yield_run.read_samples(build / "yield" / "samples.csv")
    assert sorted(stored) == [(1.0, 1), (1.0, 2), (1.0, 3), (1.0, 4), (1.08, 1), (1.08, 2), (1.08, 4)]
    assert not (out / "yield.csv").exists()

    # a rerun runs only the failed ones
    monkeypatch.setattr(ngspice, "batch", fake_batch())
    assert yield_run.run(ROOT, build, out, samples=4) == 1
    printed = capsys.readouterr().out
    assert "8 samples planned at VDD 1.08 and 1 V, seeds 1 to 4; 7 already in" in printed
    assert "1 sample on 2 threads" in printed
    assert "model check not run" in printed
    assert len(yield_run.read_samples(build / "yield" / "samples.csv")) == 8
    written = (out / "yield.csv").read_text().splitlines()
    assert written[0].startswith("# Generated by arlen-sizer yield (make yield)")
    assert len(written) == 3 + 8
    assert (out / "yield.png").is_file()
    assert (build / "yield" / "summary.json").is_file()


def test_a_crashed_task_is_a_failed_sample_with_its_seed(tmp_path, monkeypatch):
    monkeypatch.setattr(yield_run, "cluster", threads)
    monkeypatch.setattr(ngspice, "require", lambda: None)
    monkeypatch.setattr(ngspice, "batch", fake_batch(crashing={(1.0, 2)}))
    with pytest.raises(YieldError, match="1 of 4 samples failed, first VDD 1 V seed 2: its task crashed: "
                                         "RuntimeError: fake crash"):
        yield_run.run(ROOT, tmp_path / "build", tmp_path / "doc", samples=2)


@pytest.mark.ngspice
def test_four_samples_on_two_local_workers(tmp_path, capsys):
    build, out = tmp_path / "build", tmp_path / "doc"
    # four samples cannot clear the bound, so the run exits 1
    assert yield_run.run(ROOT, build, out, samples=4, vdds=[1.08], workers=2) == 1
    stored = yield_run.read_samples(build / "yield" / "samples.csv")
    assert sorted(stored) == [(1.08, seed) for seed in range(1, 5)]
    assert len({s.gm_ps for s in stored.values()}) == 4
    nominal = benches.nominal_gm(ROOT / benches.NOMINAL)
    assert all(s.in_window == yield_run.passes(s.gm_ps, nominal) for s in stored.values())
    assert "4 samples on 2 local workers" in capsys.readouterr().out

    assert yield_run.run(ROOT, build, out, samples=4, vdds=[1.08], workers=2) == 1
    assert "4 already in" in capsys.readouterr().out

