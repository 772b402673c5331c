# ----------------------------------------------------------------------------
# bench_times.py
# Time of each sign-off bench from its runs
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

DECK = "run.sp"
LOG  = "run.log"


class BenchTimeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    bench: str
    name: str
    seconds: float


@dataclass(frozen=True)
class Bench:
    name: str
    runs: int
    seconds: float
    longest: Run


# ---------------------------------------------------------------- runs
def runs(folder):
    """Every run of a sign-off spec folder, timed from its deck's writing to its log's last write.

    Sign-off writes each run's deck just before ngspice starts, and ngspice writes
    the log until it ends, so the two times bound the run.
    """
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise BenchTimeError(f"{spec} is missing; signoff run writes it")
    found = []
    for deck in sorted(spec.glob(f"*/*/{DECK}")):
        log = deck.with_name(LOG)
        bench, name = deck.parent.parent.name, deck.parent.name
        if not log.is_file():
            raise BenchTimeError(f"{bench} run {name} has no {LOG}, so it did not end")
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        if seconds < 0:
            raise BenchTimeError(f"{bench} run {name}: its {LOG} is older than its {DECK}")
        found.append(Run(bench, name, seconds))
    if not found:
        raise BenchTimeError(f"{spec} holds no run")
    return found


def benches(found):
    """One line a bench, the longest in all first; a tie goes by name, as does the longest run."""
    grouped = {}
    for run in found:
        grouped.setdefault(run.bench, []).append(run)
    lines = []
    for name, group in grouped.items():
        longest = min(group, key=lambda run: (-run.seconds, run.name))
        lines.append(Bench(name, len(group), sum(run.seconds for run in group), longest))
    return sorted(lines, key=lambda bench: (-bench.seconds, bench.name))


# ---------------------------------------------------------------- report
def table_text(lines):
    rows = [("bench", "runs", "ngspice s", "longest run", "s")]
    rows += [(b.name, str(b.runs), f"{b.seconds:.0f}", b.longest.name, f"{b.longest.seconds:.0f}") for b in lines]
    rows.append(("all", str(sum(b.runs for b in lines)), f"{sum(b.seconds for b in lines):.0f}", "", ""))
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    right = {1, 2, 4}
    return "\n".join("  ".join(value.rjust(w) if k in right else value.ljust(w)
                               for k, (value, w) in enumerate(zip(row, widths))).rstrip() for row in rows)


def report(folder):
    return table_text(benches(runs(folder)))
