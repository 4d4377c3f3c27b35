"""The calibration figure: how long this host takes for a fixed single-core
workload, so that the stage times of runs on hosts of other speeds can be
compared (`make stages` gives each stage in calibration units beside its
minutes).

The workload has two parts, each run REPEATS times, the fastest kept (a
repeat can only be slowed by the host, never sped up):

- one ngspice run of INVERTER_CHAIN: a chain of CHAIN_STAGES inverters of
  the kit's inv_1 devices, one transient, through budl.spice as every
  characterisation run is (the kit's models, one thread);
- one pure-Python loop (python_loop): PYTHON_LOOP_STEPS steps of a
  fixed-seed generator driving dict and list updates, as the build's
  Python code does.

One calibration unit is the sum of the two fastest times.  `python -m
budl.calibration` (`make calibrate`, which .ci/run runs before `make test`)
measures it and appends one record, carrying the run (budl.stages), to
build/calibration.jsonl; a missing ngspice or kit, or a run whose delay
cannot be read back, fails naming what is missing.  Standard library only:
`make stages` reads the record with the system Python.
"""
from __future__ import annotations

import argparse
import hashlib
import inspect
import math
import os
import resource
import shutil
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from budl import stages

ROOT = Path(__file__).resolve().parent.parent
RECORD_NAME = "build/calibration.jsonl"
RECORD = ROOT / RECORD_NAME
REPEATS = 3
# About 1 s each on one core of the development machine, so that the whole
# measurement (REPEATS of both) stays under 10 s.
CHAIN_STAGES = 10
CHAIN_RUN_NS = 8
PYTHON_LOOP_STEPS = 2_000_000
PYTHON_LOOP_SEED = 1
_MASK64 = (1 << 64) - 1


def _inverter_chain(inverters: int) -> str:
    """The deck: inverters sized as the kit's sg13g2_inv_1 (nMOS 0.74u, pMOS
    1.12u, l 0.13u), 2 fF on each output, driven by a 500 MHz square wave for
    CHAIN_RUN_NS; the delay through the chain is measured so that a run that
    simulated nothing fails."""
    lines = ["vdd vdd 0 1.2", "vin n0 0 pulse(0 1.2 0.1n 20p 20p 0.98n 2n)"]
    for i in range(inverters):
        lines += [f"xn{i} n{i + 1} n{i} 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1",
                  f"xp{i} n{i + 1} n{i} vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1",
                  f"c{i} n{i + 1} 0 2f"]
    lines += [f".tran 1p {CHAIN_RUN_NS}n 0 2p",
              f".measure tran chain_delay trig v(n0) val=0.6 rise=1 targ v(n{inverters}) val=0.6 rise=1"]
    return "\n".join(lines)


INVERTER_CHAIN = _inverter_chain(CHAIN_STAGES)


def python_loop(steps: int = PYTHON_LOOP_STEPS, seed: int = PYTHON_LOOP_SEED) -> int:
    """A 64-bit linear congruential generator (Knuth's MMIX constants) from
    `seed` drives a dict of counts and a ring of 256 ints; returns a checksum,
    the same for the same arguments on every host."""
    state, total = seed, 0
    counts: dict[int, int] = {}
    ring = [0] * 256
    for i in range(steps):
        state = (state * 6364136223846793005 + 1442695040888963407) & _MASK64
        key = state >> 54
        counts[key] = counts.get(key, 0) + 1
        ring[i & 255] ^= state >> 32
        total = (total + ring[(state >> 8) & 255]) & _MASK64
    return total ^ len(counts)


# Calibration units compare runs only when their workloads are the same.
WORKLOAD = hashlib.sha256(f"{INVERTER_CHAIN}\n{PYTHON_LOOP_STEPS} {PYTHON_LOOP_SEED}\n{inspect.getsource(python_loop)}"
                          .encode()).hexdigest()[:12]


class CalibrationError(Exception):
    pass


@dataclass
class Calibration:
    ngspice_runs: list[float]   # wall seconds of each repeat of the ngspice run
    python_runs: list[float]    # wall seconds of each repeat of the Python loop
    ngspice_cpu: list[float]    # CPU seconds of each (ngspice's, as a child process)
    python_cpu: list[float]
    load: float                 # the host's 1-minute load average when it started
    started: float              # epoch seconds
    workload: str               # WORKLOAD when it was measured
    run: str = ""

    @property
    def ngspice_seconds(self) -> float:
        return min(self.ngspice_runs)

    @property
    def python_seconds(self) -> float:
        return min(self.python_runs)

    @property
    def seconds(self) -> float:
        """One calibration unit."""
        return self.ngspice_seconds + self.python_seconds

    def units(self, seconds: float) -> float:
        """`seconds` of this host in calibration units."""
        return seconds / self.seconds

    def describe(self) -> str:
        return (f"Calibration ({RECORD_NAME}, `make calibrate`): ngspice run {self.ngspice_seconds:.2f} s "
                f"(CPU {min(self.ngspice_cpu):.2f} s), Python loop {self.python_seconds:.2f} s "
                f"(CPU {min(self.python_cpu):.2f} s), the fastest of {len(self.ngspice_runs)} repeats each; "
                f"one calibration unit = {self.seconds:.2f} s on this host (load {self.load:.1f} when measured; "
                f"workload {self.workload}).")


def _from_json(data: dict) -> Calibration:
    """The record of one line; refused unless its times are sets of positive seconds."""
    cal = Calibration(**data)
    for field in ("ngspice_runs", "python_runs", "ngspice_cpu", "python_cpu"):
        values = getattr(cal, field)
        if not isinstance(values, list) or not values:
            raise ValueError(f"{field} is not a list of repeats")
        if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in values):
            raise ValueError(f"{field} holds a value that is not a positive number of seconds: {values}")
    if len(cal.ngspice_runs) != len(cal.python_runs):
        raise ValueError(f"{len(cal.ngspice_runs)} ngspice repeats against {len(cal.python_runs)} Python ones")
    if not isinstance(cal.load, (int, float)) or not isinstance(cal.workload, str):
        raise ValueError(f"load {cal.load!r} is not a number or workload {cal.workload!r} not a fingerprint")
    return cal


def read(root: Path = ROOT) -> Calibration | None:
    """The latest run's calibration (its last record), or None when that run
    measured none."""
    found = stages.of_latest_run(stages.read_lines(root / RECORD_NAME, _from_json, "a calibration record"),
                                 lambda c: c.run, root / "build" / "stages.jsonl")
    return found[-1] if found else None


def _child_cpu() -> float:
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def _ngspice_once(folder: Path) -> None:
    from budl import spice, tech
    try:
        measured = spice.simulate(INVERTER_CHAIN, folder, corner="tt", name="inverter_chain")
    except (spice.SimulationError, tech.TechError, OSError) as exc:
        raise CalibrationError(f"the calibration's ngspice run failed: {exc}") from None
    delay = measured["chain_delay"]
    if not 0 < delay < CHAIN_RUN_NS * 1e-9:
        raise CalibrationError(f"{folder}/inverter_chain.log: the chain's delay {delay} s is outside "
                               f"the {CHAIN_RUN_NS} ns run")


def measure(root: Path = ROOT, repeats: int = REPEATS) -> Calibration:
    """Run the workload `repeats` times (the two parts in turn) and return its times."""
    if not shutil.which("ngspice"):
        raise CalibrationError("ngspice is not on PATH: the calibration's ngspice run cannot be timed")
    folder = root / "build" / "calibration"
    started, load = time.time(), os.getloadavg()[0]
    times: dict[str, list[float]] = {"ngspice_runs": [], "python_runs": [], "ngspice_cpu": [], "python_cpu": []}
    for _ in range(repeats):
        wall, cpu = time.perf_counter(), _child_cpu()
        _ngspice_once(folder)
        times["ngspice_runs"].append(round(time.perf_counter() - wall, 3))
        times["ngspice_cpu"].append(round(_child_cpu() - cpu, 3))
        wall, cpu = time.perf_counter(), time.process_time()
        python_loop()
        times["python_runs"].append(round(time.perf_counter() - wall, 3))
        times["python_cpu"].append(round(time.process_time() - cpu, 3))
    return Calibration(**times, load=round(load, 2), started=round(started, 1), workload=WORKLOAD,
                       run=stages.current_run())


def append(cal: Calibration, record: Path = RECORD) -> None:
    stages.append_line(record, asdict(cal))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m budl.calibration", description=__doc__.splitlines()[0])
    ap.add_argument("--root", type=Path, default=ROOT, help="the checkout whose build/ gets the record")
    args = ap.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        cal = measure(args.root)
    except CalibrationError as exc:
        print(f"budl.calibration: FAILED, no calibration recorded: {exc}", file=sys.stderr)
        return 1
    append(cal, args.root / RECORD_NAME)
    print(cal.describe())
    return 0


if __name__ == "__main__":
    sys.exit(main())
