"""Runs a bench's circuit with a control block of a plot's own, behind the models and cells that signoff wrote for that bench."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def before_control(lines):
    return lines[:next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")]


def circuit(folder, bench=None):
    """The circuit of one bench run that signoff left in folder, without its control block.

    A deck bench's folder holds run.sp, the deck as signoff ran it. A command bench's folder holds
    header.spice and cells.spice, and bench names the deck that the command wraps.
    """
    folder = Path(folder).resolve()
    if (folder / "run.sp").is_file() and bench is None:
        lines = (folder / "run.sp").read_text().split("\n")[1:]
        return [f'.include "{folder / "cells.spice"}"' if line.strip() == ".include cells.spice" else line
                for line in before_control(lines)]
    if bench is None or not all((folder / name).is_file() for name in ("header.spice", "cells.spice")):
        sys.exit(f"{folder} holds neither a deck's run.sp nor a command's header.spice and cells.spice")
    lines = (ROOT / bench).read_text().split("\n")[1:]
    return [f'.include "{folder / "header.spice"}"', f'.include "{folder / "cells.spice"}"', *before_control(lines)]


def run(folder, work, title, lines):
    """Write lines as a deck in work and run it there, with the start-up file of folder's signoff run."""
    folder, work = Path(folder).resolve(), Path(work)
    # ngspice loads the kit's compiled models from the start-up file that signoff wrote for the run.
    start_up = next((parent / "spice/.spiceinit" for parent in folder.parents if (parent / "spice/.spiceinit").is_file()), None)
    if start_up is None:
        sys.exit(f"no spice/.spiceinit above {folder}")
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(start_up.read_text())
    (work / "run.sp").write_text("\n".join([title, *lines, ".end", ""]))
    with open(work / "run.log", "w") as log:
        if subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode:
            sys.exit(f"ngspice failed, see {work / 'run.log'}")
    return work
