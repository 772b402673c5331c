# ----------------------------------------------------------------------------
# test_bench_parameters.py
# Bench parameters written from the design point
# ----------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import pytest

from arlen_sizer import design
from arlen_sizer.cli import bench_parameters

ROOT = Path(__file__).resolve().parents[1]
POINT = design.load(ROOT / "designs" / "lowgm_ota.toml")
PARAMETER = re.compile(r"^\.param mirror_input = (\S+)$", re.MULTILINE)


def mirror_input(text):
    found = PARAMETER.findall(text)
    assert len(found) == 1, text
    return float(found[0])


def with_tail_stacks(point, stacks):
    tail = dataclasses.replace(point.ota.tail, tail_stacks=stacks)
    return dataclasses.replace(point, ota=dataclasses.replace(point.ota, tail=tail))


# ---------------------------------------------------------------- split current
def test_mirror_input_is_the_split_current_of_the_design():
    # 3 of 25 tail stacks, 1 uA, one unit in 61
    assert mirror_input(bench_parameters(POINT)) == pytest.approx(3 / 25 * 1e-6 / 61, rel=1e-5, abs=0)


def test_mirror_input_follows_the_tail_ratio():
    whole = mirror_input(bench_parameters(with_tail_stacks(POINT, 25)))
    assert whole == pytest.approx(1e-6 / 61, rel=1e-5, abs=0)
    assert whole / mirror_input(bench_parameters(POINT)) == pytest.approx(25 / 3, rel=1e-5, abs=0)


def test_committed_parameters_match_the_design():
    assert (ROOT / "benches" / "design.inc").read_text() == bench_parameters(POINT)


# ---------------------------------------------------------------- bench
def test_mirror_bench_reads_its_input_from_the_design():
    bench = (ROOT / "benches" / "mirror.sp").read_text()
    assert "{mirror_input}" in bench
    assert not re.search(r"16\.4\s*n|16\.4e-9", bench)
