"""Running ngspice: one run folder and one thread for each run."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gyrator.kit import Kit


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    folder: Path
    stdout: str
    version: str


def ngspice() -> str:
    found = shutil.which("ngspice")
    if not found:
        raise SpiceError("ngspice is not on PATH")
    return found


def run(kit: Kit, folder: Path, deck: str, name: str = "deck.cir") -> Run:
    """Write the deck into its own folder beside the kit's spinit and run it in batch mode."""
    program = ngspice()
    folder.mkdir(parents=True, exist_ok=True)
    init = kit.spiceinit.read_text() + "set num_threads=1\n"
    (folder / ".spiceinit").write_text(init)
    (folder / name).write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([program, "-b", name], cwd=folder, capture_output=True, text=True, env=env)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SpiceError(f"ngspice failed in {folder} (exit {done.returncode}); see ngspice.log")
    # a vector that does not exist is only a warning to ngspice, and here it is an error
    fatal = re.search(r"^.*(fatal error|error:|warning from checkvalid).*$", done.stdout + done.stderr, re.IGNORECASE | re.MULTILINE)
    if fatal:
        raise SpiceError(f"ngspice in {folder}: {fatal.group(0).strip()}")
    version = re.search(r"ngspice-(\d+)", done.stdout + done.stderr)
    return Run(folder, done.stdout, version.group(0) if version else "ngspice")


def echoed(text: str, tag: str, where: str, wanted: list[str] | None = None) -> dict[str, float]:
    """Every "tag name value" line of a run's output. A line of the tag in another shape, a value
    that is no finite number, or a wanted name that was not printed fails."""
    found: dict[str, float] = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != [tag]:
            continue
        if len(words) != 3:
            raise SpiceError(f"{where}: garbled line: {line.strip()}")
        try:
            value = float(words[2])
        except ValueError:
            raise SpiceError(f"{where}: not a number: {line.strip()}") from None
        if not np.isfinite(value):
            raise SpiceError(f"{where}: not finite: {line.strip()}")
        found[words[1]] = value
    missing = [name for name in wanted or [] if name not in found]
    if missing:
        raise SpiceError(f"{where} printed no {', '.join(missing)}")
    return found


def is_number(word: str) -> bool:
    try:
        float(word)
    except ValueError:
        return False
    return True


def quick_read(lines: list[str], columns: int, header: bool) -> np.ndarray | None:
    """The whole file in one parse when it is clean, or None to let the line-by-line reader name the fault."""
    if header and (not lines or len(lines[0].split()) != columns or any(is_number(w) for w in lines[0].split())):
        return None
    body = lines[1:] if header else lines
    if not body:
        return None
    try:
        data = np.loadtxt(body, ndmin=2)
    except ValueError:
        return None
    if data.shape != (len(body), columns) or not np.all(np.isfinite(data)):
        return None
    return data


def read_wrdata(path: Path, columns: int, rows: int | None = None, header: bool = False) -> np.ndarray:
    """A file of wrdata, every line checked: `columns` numbers a line, after a line of names when header is set."""
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise SpiceError(f"{path}: missing") from None
    fast = quick_read(lines, columns, header)
    if fast is not None and (rows is None or len(fast) == rows):
        return fast
    first = 1
    if header:
        names = lines[0].split() if lines else []
        if not names or any(is_number(name) for name in names):
            raise SpiceError(f"{path}: line 1: no wrdata header")
        if len(names) != columns:
            raise SpiceError(f"{path}: line 1: {len(names)} columns named, expected {columns}")
        lines, first = lines[1:], 2
    data = np.empty((len(lines), columns))
    for number, line in enumerate(lines, start=first):
        words = line.split()
        if len(words) != columns:
            raise SpiceError(f"{path}: line {number}: {len(words)} fields, expected {columns}")
        try:
            data[number - first] = [float(word) for word in words]
        except ValueError:
            raise SpiceError(f"{path}: line {number}: not a number: {line.strip()}") from None
    if not len(data):
        raise SpiceError(f"{path}: no data")
    if rows is not None and len(data) != rows:
        raise SpiceError(f"{path}: {len(data)} rows, expected {rows} (truncated?)")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: a value is not finite")
    return data
