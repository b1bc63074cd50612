"""ngspice batch runs"""

import math
import os
import shutil
import subprocess
from pathlib import Path

# Seconds that one ngspice run may take
TIMEOUT_S = 600


class NgspiceError(ValueError):
    """A run that can't be made or read: no ngspice, a failed run or an output that is missing or garbled."""


def run(deck, folder, outputs, kit=None, timeout=TIMEOUT_S, init=()):
    """Run one deck in folder with one thread, and return the text of each output file.

    The folder gets a .spiceinit with the kit's own start-up lines, such as the OSDI models of SG13G2, and the
    lines of init.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise NgspiceError("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    # Write the start-up file and the deck
    init = ["set num_threads=1", *(kit.spiceinit_lines() if kit else []), *init]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "deck.sp").write_text(deck)

    # Run with one thread
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice took over {timeout} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    failed = [line for line in log.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))]
    if done.returncode != 0 or failed:
        raise NgspiceError(f"ngspice failed in {folder} (exit {done.returncode}): {(failed or log.splitlines()[-3:])[:3]}")

    # Collect the outputs
    texts = {}
    for name in outputs:
        path = folder / name
        if not path.is_file():
            raise NgspiceError(f"ngspice wrote no {path}")
        texts[name] = path.read_text()
    return texts


def value_rows(text, count, where):
    """Rows of count values from a wrdata file of operating points, without the scale column and headers."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()

        # Skip the header that wr_vecnames writes before each point
        if not words or len(words) > 1 and words[1].startswith(("v(", "i(", "@")):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise NgspiceError(f"{where}:{number}: not a row of numbers: {line.strip()[:80]}") from None
        if len(values) != count or not all(map(math.isfinite, values)):
            raise NgspiceError(f"{where}:{number}: expected {count} finite values, found {len(values)}")
        rows.append(values)
    return rows
