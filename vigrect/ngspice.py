"""One batch ngspice run of a deck written into a run folder."""

import math
import os
import subprocess
import sys


def run(folder, deck, text, product, log=None):
    """Write deck, run it and return the path of the file it must write; raises when it does not."""
    with open(os.path.join(folder, deck), "w") as stream:
        stream.write(text)
    path = os.path.join(folder, product)
    if os.path.exists(path):
        os.remove(path)
    log = log or os.path.splitext(deck)[0] + ".log"
    with open(os.path.join(folder, log), "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not os.path.exists(path):
        raise RuntimeError(f"ngspice failed on {deck} in {folder} (exit {done.returncode}), see {log}")
    return path


def report(bench, compute):
    """Print the (name, value) pairs that compute returns; 1 when it raises or a value is not a number."""
    try:
        figures = compute()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        sys.stderr.write(f"{bench}: {' '.join(str(error).split()) or type(error).__name__}\n")
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            sys.stderr.write(f"{bench}: {name} is {value}\n")
            return 1
        print(f"{name} = {value:.6g}")
    return 0
