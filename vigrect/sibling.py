"""The rect run at the same point of the same signoff run, read by the restart and model benches.

signoff gives every bench and point a folder of its own, BENCH/POINT, under one spec folder,
and starts the runs in the order of the rows that need them, rect's first. At 1.2 V peak the
rect run goes on past its own window through the restart bench's field gap, and its output
window gives the model bench its transistor figure, so neither bench simulates the whole
rectifier again. A bench run alone has no such rect run and simulates its own.
"""

import json
import os
import time

DONE = "rect.done"
# polls of the finished mark; signoff's minutes for the waiting bench end a run that waits longer
POLL_SECONDS = 10
POLLS = 1080
# files whose lines, comments aside, must be equal for the rect run to be the same circuit at
# the same point
SAME = ("header.spice", "cells.spice")


class SiblingError(RuntimeError):
    pass


def rect_folder(folder):
    """The rect run's folder for the point of folder, or None when this signoff run has none.

    A folder whose models and cells differ from this run's is not the same point, and is
    not used.
    """
    folder = os.path.abspath(folder)
    other = os.path.join(os.path.dirname(os.path.dirname(folder)), "rect", os.path.basename(folder))
    if not os.path.isdir(other):
        return None
    for name in SAME:
        mine, theirs = os.path.join(folder, name), os.path.join(other, name)
        if not (os.path.isfile(mine) and os.path.isfile(theirs)):
            return None
        if circuit_lines(mine) != circuit_lines(theirs):
            return None
    return other


def circuit_lines(path):
    """The lines of a file that reach the simulator: its comment lines name the bench."""
    with open(path) as stream:
        return [line for line in stream.read().splitlines() if not line.lstrip().startswith("*")]


def mark(folder, raw_ok, figures=None, error=""):
    """Written by the rect bench once its run is over: whether it wrote its raw file, the
    (name, value) pairs it printed and why it printed none."""
    path = os.path.join(folder, DONE)
    with open(path + ".part", "w") as stream:
        json.dump({"raw": bool(raw_ok), "figures": [[name, float(value)] for name, value in figures or []],
                   "error": error}, stream)
    os.replace(path + ".part", path)


def wait(other, polls=POLLS):
    """The rect run's mark, once it is written."""
    path = os.path.join(other, DONE)
    for _ in range(polls):
        if os.path.exists(path):
            with open(path) as stream:
                return json.load(stream)
        time.sleep(POLL_SECONDS)
    raise SiblingError(f"the rect run in {other} did not finish within {polls} polls")
