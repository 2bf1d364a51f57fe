"""The mutation review's pins, checked (not a test, never a CI gate): each mutant of
tests/faults/mutants/*.patch (deliberate test bugs, one single-line change each, from the draws that
reports/mutation-review.md records) is applied to a fresh copy of the repository's tracked files, and
the tests its header names ("Pinned by:") run there, each on its own; the mutant is killed when every
one of them fails, survives when none does (and says which did when some do). The same tests first run on an unchanged copy, where they must pass. A run that cannot
be judged (the patch does not apply, pytest stops on an error, collects nothing or is stopped) is an
error, never a kill. Prints one table row per mutant and the run line for the report.

    .venv/bin/python bench/mutation_review.py [-j N] [--only m05 m60 ...]
"""
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ogris.command import add_jobs, workers
from ogris.provenance import run_line
from ogris.verify.tools import run_stopped

ROOT = Path(__file__).resolve().parents[1]
MUTANTS = ROOT / "tests" / "faults" / "mutants"
PYTEST_STOP_S = 1800     # one pytest run on a copy: only against a hang
GIT_STOP_S = 60


def header(patch):
    """(change, [pinning tests]) from a mutant's header; ValueError naming the patch when either is
    missing or the header does not say it is a deliberate test bug."""
    text = Path(patch).read_text()
    head = text.split("\ndiff --git ", 1)[0]
    change = re.search(r"^Change: (.+)$", head, re.M)
    pins = re.search(r"^Pinned by: (.+)$", head, re.M)
    if not head.startswith("Deliberate test bug") or not change or not pins or "\ndiff --git " not in text:
        raise ValueError(f"{patch}: not a mutant (want 'Deliberate test bug', 'Change:', 'Pinned by:' and a diff)")
    return change.group(1), pins.group(1).split()


def copy_tree(dst):
    """The repository's tracked files (as they are in the work tree) copied to dst."""
    files = run_stopped(["git", "-C", str(ROOT), "ls-files", "-z"], "git ls-files", GIT_STOP_S,
                        capture_output=True, text=True, check=True).stdout.split("\0")
    for f in filter(None, files):
        src = ROOT / f
        if src.is_file():
            (dst / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / f)


def pytest_outcome(copy, tests):
    """'pass', 'fail' (a test failed: pytest's exit code 1) or 'error: ...' of the tests in a copy."""
    env = {**__import__("os").environ, "PYTHONPATH": str(copy)}
    try:
        p = run_stopped([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", *tests],
                        "pytest on a copy", PYTEST_STOP_S, cwd=copy, env=env, capture_output=True, text=True)
    except RuntimeError as e:
        return f"error: {e}"
    if p.returncode == 0:
        return "pass"
    if p.returncode == 1:
        return "fail"
    tail = (p.stdout + p.stderr).strip().splitlines()[-1:] or ["no output"]
    return f"error: pytest exit {p.returncode} ({tail[0][:120]})"


def review(patch, work):
    """(id, change, pins, verdict) of one mutant: killed (by every pin), killed by some only, survived
    or error."""
    mid = Path(patch).stem
    change, pins = header(patch)
    base, mut = work / f"{mid}-base", work / mid
    for d in (base, mut):
        copy_tree(d)
    before = pytest_outcome(base, pins)
    if before != "pass":
        return mid, change, pins, f"error: the pins do not pass unchanged ({before})"
    p = run_stopped(["git", "apply", str(Path(patch).resolve())], "git apply", GIT_STOP_S, cwd=mut,
                    capture_output=True, text=True)
    if p.returncode:
        return mid, change, pins, f"error: the patch does not apply ({(p.stderr.strip() or 'no message')[:120]})"
    after = {t: pytest_outcome(mut, [t]) for t in pins}
    errors = [f"{t}: {o}" for t, o in after.items() if o not in ("fail", "pass")]
    if errors:
        return mid, change, pins, "; ".join(errors)
    failed = [t for t in pins if after[t] == "fail"]
    if len(failed) == len(pins):
        return mid, change, pins, "killed"
    return mid, change, pins, f"killed by {', '.join(failed)} only" if failed else "survived"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    add_jobs(ap, default=1, help="mutants reviewed at once (default 1)")
    ap.add_argument("--only", nargs="+", help="mutant ids (file names without .patch)")
    a = ap.parse_args(argv)
    try:
        n = workers(a.jobs)
        patches = sorted(MUTANTS.glob("*.patch"))
        if a.only:
            unknown = sorted(set(a.only) - {p.stem for p in patches})
            if unknown:
                raise ValueError(f"no mutant {', '.join(unknown)} in {MUTANTS}")
            patches = [p for p in patches if p.stem in a.only]
        if not patches:
            raise ValueError(f"no mutant in {MUTANTS}")
        for p in patches:
            header(p)
        with tempfile.TemporaryDirectory(prefix="ogris-mutants-") as tmp, ThreadPoolExecutor(n) as ex:
            rows = list(ex.map(lambda p: review(p, Path(tmp)), patches))
    except (ValueError, RuntimeError, subprocess.CalledProcessError) as e:
        print(f"mutation_review: error: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2
    print(run_line("python bench/mutation_review.py" + (f" -j {a.jobs}" if a.jobs != 1 else "")
                   + (f" --only {' '.join(a.only)}" if a.only else ""), [], n))
    print("| mutant | change | pinned by | verdict |\n|---|---|---|---|")
    for mid, change, pins, verdict in rows:
        print(f"| {mid} | {change} | {', '.join(f'`{t}`' for t in pins)} | {verdict} |")
    return 0 if all(r[3] == "killed" for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
