"""The sign-off's order under pytest-xdist (tests/conftest.py): the long tests,
every ORFS block run among them, start first and are handed out one by one,
so that CI's two workers share them (V10)."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def _collected(*args: str) -> list[str]:
    proc = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                           *args, "tests/signoff"], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return [line for line in proc.stdout.splitlines() if "::" in line]


def test_long_tests_come_first_every_orfs_run_among_them():
    order, long = _collected(), _collected("-m", "long")
    assert order[:len(long)] == long, f"not first: {sorted(set(long) - set(order[:len(long)]))}"
    orfs_runs = [t for t in order if "block_signs_off" in t]
    assert len(orfs_runs) == 3 and set(orfs_runs) <= set(long), orfs_runs


def test_tests_are_handed_out_one_by_one(request):
    assert request.config.getoption("maxschedchunk") == 1
