"""The rect run at the same point, as the restart and model benches find and wait for it."""

import json
import os

import pytest

from vigrect import sibling


def point(spec, bench, name="tt_vpk_1.2", header="* tt vpk=1.2\n.temp 27\n", cells=".subckt x a\n.ends\n"):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n" + cells)
    return folder


def test_the_rect_run_at_the_same_point_is_found(tmp_path):
    rect = point(tmp_path, "rect")
    mine = point(tmp_path, "restart")
    assert sibling.rect_folder(str(mine)) == str(rect)


def test_no_rect_run_or_another_circuit_is_not_used(tmp_path):
    mine = point(tmp_path, "model")
    assert sibling.rect_folder(str(mine)) is None
    point(tmp_path, "rect", cells=".subckt x a b\n.ends\n")
    assert sibling.rect_folder(str(mine)) is None


def test_another_corner_is_another_point(tmp_path):
    point(tmp_path, "rect", header="* ss_cold vpk=1.2\n.temp 0\n")
    mine = point(tmp_path, "restart", header="* tt vpk=1.2\n.temp 27\n")
    # the same folder name with other models is refused as well
    assert sibling.rect_folder(str(mine)) is None


def test_a_mark_is_read_once_written(tmp_path):
    sibling.mark(str(tmp_path), True, [("pce_pct", 75.5), ("lead_ns", 1.0), ("lead_ns", 2.0)], "")
    done = sibling.wait(str(tmp_path), polls=1)
    assert done["raw"] is True
    assert done["figures"] == [["pce_pct", 75.5], ["lead_ns", 1.0], ["lead_ns", 2.0]]
    assert not os.path.exists(os.path.join(tmp_path, sibling.DONE + ".part"))


def test_a_failed_run_is_marked(tmp_path):
    sibling.mark(str(tmp_path), False, error="ngspice failed")
    with open(os.path.join(tmp_path, sibling.DONE)) as stream:
        assert json.load(stream) == {"raw": False, "figures": [], "error": "ngspice failed"}


def test_waiting_ends_after_its_polls(tmp_path, monkeypatch):
    monkeypatch.setattr(sibling, "POLL_SECONDS", 0)
    with pytest.raises(sibling.SiblingError, match="did not finish within 3 polls"):
        sibling.wait(str(tmp_path), polls=3)
