"""Results computed once and read by several processes: each entry of a folder
is named by the hash of everything its result depends on, so that two
processes asking for the same inputs (pytest-xdist workers, the sign-off's
tests) get one result, and other inputs (a damaged copy of a layout, a
doctored netlist) never meet an entry made for good ones.

An entry is made under an exclusive lock on its key: a second process asking
for it waits for the first rather than running the tool again.  It is written
under a temporary name in the same folder and renamed into place, so that no
two processes ever write one file and a reader never sees half an entry.
"""
from __future__ import annotations

import fcntl
import hashlib
import os
import tempfile
from contextlib import contextmanager
from pathlib import Path
from typing import Iterator


def key(*parts: str | bytes) -> str:
    """The hash of parts, each length-prefixed so that no two lists of parts run together into one."""
    digest = hashlib.sha256()
    for part in parts:
        data = part.encode() if isinstance(part, str) else part
        digest.update(len(data).to_bytes(8, "little"))
        digest.update(data)
    return digest.hexdigest()


@contextmanager
def locked(folder: Path, name: str) -> Iterator[Path]:
    """Hold the lock of entry `name` of folder (created if need be); yields the entry's path."""
    folder.mkdir(parents=True, exist_ok=True)
    # The lock file is only ever opened, never written: flock needs a file, not its content.
    with open(folder / f"{name}.lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield folder / name
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def scratch_folder(entry: Path) -> Path:
    """A new folder beside entry, this process's alone, to be renamed to entry once complete."""
    return Path(tempfile.mkdtemp(prefix=f".{entry.name}.", dir=entry.parent))


def write_text(entry: Path, text: str) -> None:
    """entry written under a temporary name in its folder, then renamed to it."""
    handle, temporary = tempfile.mkstemp(prefix=f".{entry.name}.", dir=entry.parent)
    try:
        with os.fdopen(handle, "w") as out:
            out.write(text)
        os.replace(temporary, entry)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
