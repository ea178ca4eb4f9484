"""Planted faults of the Liberty toolkit."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def planted_copy(folder: Path, patch: str | None) -> Path:
    """A copy of the sources and tests, with a deliberate test bug applied when a patch is named."""
    copy = folder / ("planted" if patch else "clean")
    for part in ("src", "tests"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True)
    return copy


def run_in(copy: Path, *words) -> subprocess.CompletedProcess:
    environment = dict(os.environ, PYTHONPATH=str(copy / "src"))
    return subprocess.run([sys.executable, *words], cwd=copy, env=environment, capture_output=True, text=True)


def test_lost_digits_are_found(tmp_path):
    print("faults: a writer of eight significant digits, planted in a copy, fails on twelve-digit values")
    for patch, status in ((None, 0), ("writer_eight_digits.patch", 1)):
        copy = planted_copy(tmp_path, patch)
        finished = run_in(copy, "-m", "taprow", "lib", "roundtrip", "tests/cases/roundtrip_digits.lib")
        print(f"  {patch or 'no patch'}: exit {finished.returncode}")
        assert finished.returncode == status, finished.stdout + finished.stderr
    assert "written file differs" in finished.stdout and "capacitance" in finished.stdout


def _caught_by_test(tmp_path, patch: str, test_file: str, keyword: str):
    # run one test on a clean copy, where it passes, and on a planted copy, where it fails
    for planted, status in ((None, 0), (patch, 1)):
        copy = planted_copy(tmp_path, planted)
        finished = run_in(copy, "-m", "pytest", "-q", "-p", "no:cacheprovider", test_file, "-k", keyword)
        print(f"  {planted or 'no patch'}: exit {finished.returncode}")
        assert finished.returncode == status, finished.stdout + finished.stderr
    assert "1 failed" in finished.stdout


def test_merge_conflict_test_catches_its_fault(tmp_path):
    print("faults: the merge test fails on a copy whose merge keeps a changed cell silently")
    _caught_by_test(tmp_path, "merge_skips_conflict.patch", "tests/test_operations.py", "changed_cell")


def test_bin_edge_test_catches_its_fault(tmp_path):
    print("faults: the bin test fails on a copy whose cards take the lower bin at a bin edge")
    _caught_by_test(tmp_path, "bin_edge_lower.patch", "tests/test_cards.py", "between_bins")
