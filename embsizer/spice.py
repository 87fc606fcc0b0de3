# ngspice runner

import os
import re
import shutil
import subprocess
from pathlib import Path

from .layout.kit import KitError, kit_root

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    pass


def run(deck_text, folder, name="run", kit="ihp-sg13g2", warnings_fail=True):
    """Run one deck in batch mode in its own folder and return its output.

    The folder gets the kit's .spiceinit and PDK set to the kit, because the
    machine's PDK points at another kit. One thread per run: ngspice takes its
    thread count from num_threads, not from OMP_NUM_THREADS, and several runs
    that each spread over every core allowed slow down many times over.
    With warnings_fail False, a singular-matrix warning that ngspice recovered
    from leaves the run to its post script, as signoff does.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        spiceinit = kit_root(kit) / "libs.tech/ngspice/.spiceinit"
    except KitError as error:
        raise SpiceError(str(error)) from error
    if not spiceinit.is_file():
        raise SpiceError(f"the kit's ngspice set-up is missing: {spiceinit}")
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")

    deck = folder / f"{name}.spice"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder, env=environment, capture_output=True, text=True,
    )
    log.write_text(result.stdout + result.stderr)

    # Reject failed runs even when ngspice exits 0
    text = result.stdout + result.stderr
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|could not find|no convergence|singular matrix|timestep too small",
                        line, re.IGNORECASE)
           and (warnings_fail or not re.match(r"^\s*warning: singular matrix", line, re.IGNORECASE))]
    if result.returncode != 0 or bad:
        first = bad[0] if bad else f"exit code {result.returncode}"
        raise SpiceError(f"ngspice failed on {deck} ({first}); see {log}")
    return text


def figures(text):
    """Read 'name = number' lines that a deck prints into a dict."""
    values = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*([A-Za-z_][\w.\[\]@:]*)\s*=\s*({NUMBER})\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values
