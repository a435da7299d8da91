"""Running ngspice: one run folder and one thread for each run."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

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
    fatal = re.search(r"^.*(fatal error|error:).*$", done.stdout + done.stderr, re.IGNORECASE | re.MULTILINE)
    if fatal:
        raise SpiceError(f"ngspice in {folder}: {fatal.group(0).strip()}")
    version = re.search(r"ngspice-(\d+)", done.stdout + done.stderr)
    return Run(folder, done.stdout, version.group(0) if version else "ngspice")
