"""Every make target that the README names has a recipe."""

import os
import re
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def named_targets(text):
    """Targets of every `make ...` command quoted in a document, in order of first mention."""
    targets = []
    for command in re.findall(r"`(make [^`]+)`", text) + re.findall(r"^(make [^#\n]+)", text, re.M):
        for word in command.split()[1:]:
            if re.fullmatch(r"[a-z_]+", word) and word not in targets:
                targets.append(word)
    return targets


def recipe_lines(target, makefile="Makefile"):
    """The commands that `make -n` would run for the target alone, without its prerequisites."""
    skipped = [option for name in ("layout", "tables") if name != target for option in ("-o", name)]
    result = subprocess.run(["make", "-n", "-f", makefile, *skipped, target], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip())
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    return [line for line in lines if not line.startswith("make")]


def test_readme_names_targets():
    targets = named_targets(open(os.path.join(ROOT, "README.md")).read())
    assert {"setup", "sim", "test", "layout"} <= set(targets)


@pytest.mark.parametrize("target", named_targets(open(os.path.join(ROOT, "README.md")).read()))
def test_target_has_recipe(target):
    assert recipe_lines(target), f"make {target} has no recipe"


def test_target_without_recipe_fails(tmp_path):
    makefile = tmp_path / "Makefile"
    makefile.write_text(".PHONY: sim\nsim:\n")
    assert not recipe_lines("sim", str(makefile))


def test_unknown_target_fails(tmp_path):
    makefile = tmp_path / "Makefile"
    makefile.write_text("all:\n\ttrue\n")
    with pytest.raises(RuntimeError):
        recipe_lines("sim", str(makefile))


def test_named_targets_reads_both_forms():
    text = "Run `make sweep` and then\n\nmake setup sim      # comment\n"
    assert named_targets(text) == ["sweep", "setup", "sim"]
