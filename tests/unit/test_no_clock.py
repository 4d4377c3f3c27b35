"""Results that depend on no clock: no module that decides a
layout reads the clock.  These are the layout engines and every budl module
they import, found from their imports so that a new module is covered too.
The one wall-clock limit allowed is lclayout's hang guard: a subprocess
`timeout=` whose expiry raises EngineHang (the cell's build fails), never a
budget that would let the other engine's layout win on a slow machine."""
import ast
import subprocess
from pathlib import Path

import pytest

import budl.netlist
import budl.tech
from budl import build
from budl.engines import EngineError, EngineHang
from budl.engines import lclayout_engine as lc

REPO = Path(__file__).resolve().parents[2]
ENGINES = ("budl.engines.native", "budl.engines.lclayout_engine")
CLOCK_MODULES = {"time", "datetime"}
# Clock reads however they are reached (time.monotonic, datetime.now, ...),
# and OR-Tools' wall-clock limit.
CLOCK_NAMES = {"time", "time_ns", "monotonic", "monotonic_ns", "perf_counter", "perf_counter_ns",
               "process_time", "process_time_ns", "now", "utcnow", "today", "max_time_in_seconds"}


def _path(module: str) -> Path:
    base = REPO / Path(*module.split("."))
    return base / "__init__.py" if base.is_dir() else base.with_suffix(".py")


def _budl_imports(tree: ast.Module) -> set[str]:
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found |= {a.name for a in node.names if a.name.startswith("budl")}
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("budl"):
            found.add(node.module)
            # "from budl import route" names a module, "from budl.x import f" does not.
            found |= {f"{node.module}.{a.name}" for a in node.names if _path(f"{node.module}.{a.name}").is_file()}
    return found


def layout_modules() -> dict[str, ast.Module]:
    """The engines and every budl module they import, directly or not."""
    trees, todo = {}, list(ENGINES)
    while todo:
        name = todo.pop()
        if name in trees:
            continue
        trees[name] = ast.parse(_path(name).read_text(), str(_path(name)))
        todo += sorted(_budl_imports(trees[name]) - set(trees))
    return trees


def _guarded_timeouts(tree: ast.Module) -> set[int]:
    """Lines of `timeout=` calls inside a try whose TimeoutExpired handler
    raises EngineHang."""
    lines = set()
    for node in ast.walk(tree):
        if not isinstance(node, ast.Try):
            continue
        for handler in node.handlers:
            catches = handler.type is not None and ast.unparse(handler.type) == "subprocess.TimeoutExpired"
            raises = any(isinstance(n, ast.Raise) and n.exc is not None and "EngineHang" in ast.unparse(n.exc)
                         for n in ast.walk(handler))
            if catches and raises:
                lines |= {n.lineno for stmt in node.body for n in ast.walk(stmt)
                          if isinstance(n, ast.keyword) and n.arg == "timeout"}
    return lines


def clock_reads(name: str, tree: ast.Module) -> list[str]:
    where = _path(name).relative_to(REPO)
    found = []
    guarded = _guarded_timeouts(tree)
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [f"{where}:{node.lineno}: import {a.name}" for a in node.names
                      if a.name.split(".")[0] in CLOCK_MODULES]
        elif isinstance(node, ast.ImportFrom) and (node.module or "").split(".")[0] in CLOCK_MODULES:
            found.append(f"{where}:{node.lineno}: from {node.module} import ...")
        elif isinstance(node, ast.Attribute) and node.attr in CLOCK_NAMES:
            found.append(f"{where}:{node.lineno}: {ast.unparse(node)}")
        elif isinstance(node, ast.keyword) and node.arg == "timeout" and node.lineno not in guarded:
            found.append(f"{where}:{node.lineno}: timeout= that is no hang guard raising EngineHang")
    return found


def test_the_engines_and_what_they_import_are_found():
    names = set(layout_modules())
    assert {"budl.engines.native", "budl.engines.lclayout_engine", "budl.route", "budl.pool_route",
            "budl.place", "budl.engines"} <= names, names


def test_no_layout_module_reads_the_clock():
    found = [line for name, tree in layout_modules().items() for line in clock_reads(name, tree)]
    assert found == [], "the clock decides a layout here:\n" + "\n".join(found)


def test_the_check_finds_a_deadline():
    tree = ast.parse("import time\ndef route(deadline):\n    return time.monotonic() > deadline\n")
    assert len(clock_reads("budl.route", tree)) == 2


def test_the_check_finds_a_timeout_that_is_a_budget():
    budget = ("import subprocess\ntry:\n    subprocess.run(['x'], timeout=5)\n"
              "except subprocess.TimeoutExpired:\n    raise EngineError('c', 'e', 'slow')\n")
    guard = budget.replace("EngineError(", "EngineHang(")
    assert clock_reads("budl.route", ast.parse(budget)) != []
    assert clock_reads("budl.route", ast.parse(guard)) == []


def test_lclayout_hang_fails_the_cell_not_the_candidate(tmp_path, monkeypatch):
    """A hang is EngineHang, naming the cell and the limit, and the build
    lets it through (no EngineError that would keep the other engine's
    layout)."""
    def hang(cmd, **kwargs):
        raise subprocess.TimeoutExpired(cmd, kwargs["timeout"])
    monkeypatch.setattr(lc.subprocess, "run", hang)
    cell = budl.netlist.read(REPO / "cells" / "budl_qmux_1" / "budl_qmux_1.cdl")
    with pytest.raises(EngineHang) as caught:
        build._try_engine(lc, cell, budl.tech.load(), tmp_path)
    assert not isinstance(caught.value, EngineError)
    message = str(caught.value)
    assert "budl_qmux_1" in message and f"{lc.HANG_GUARD_S} s" in message and "HANG_GUARD_S" in message
