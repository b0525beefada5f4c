"""One batch ngspice run of a deck written into a run folder."""

import os
import subprocess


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
