import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

MUTANTS = Path("tests/mutants")
COPIED = ("block", "cells", "doc", "evwell", "lef", "lib", "rules", "signoff", "tests")
PATCHES = sorted(MUTANTS.glob("*.patch"))


def caught_by(patch):
    head = patch.read_text().split("\n--- ", 1)[0].splitlines()
    if not head or not head[0].startswith("Deliberate test bug: "):
        raise ValueError(f"{patch}: the first line must say that it is a deliberate test bug")
    tests = [line.split(":", 1)[1].strip() for line in head if line.startswith("Caught by:")]
    if not tests:
        raise ValueError(f"{patch}: no 'Caught by:' test")
    return tests


def copy_project(target):
    for folder in COPIED:
        shutil.copytree(folder, target / folder, ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
    # the VNW grid tests read the built LEF and Liberty, which no patch touches
    (target / "build").symlink_to(Path("build").resolve())
    return target


def pytest_in(folder, tests):
    """Outcome of each named test, run in a copy with its own imports."""
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rA", "-p", "no:cacheprovider", *tests],
                          cwd=folder, capture_output=True, text=True)
    outcomes = dict((test, outcome) for outcome, test in
                    re.findall(r"^(PASSED|FAILED|ERROR|XFAIL|XPASS|SKIPPED)\s+(\S+)", done.stdout, re.M))
    return done.returncode, outcomes, done.stdout + done.stderr


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return copy_project(tmp_path_factory.mktemp("mutants") / "clean")


def of(test, outcomes):
    """Outcomes of a named test, each of its parameters included."""
    return [outcome for name, outcome in outcomes.items() if name == test or name.startswith(test + "[")]


def test_named_tests_pass_unpatched(project):
    tests = sorted({test for patch in PATCHES for test in caught_by(patch)})
    returncode, outcomes, output = pytest_in(project, tests)
    assert returncode == 0, output
    assert all(set(of(test, outcomes)) == {"PASSED"} for test in tests), output


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_mutant_is_caught(tmp_path, patch):
    tests = caught_by(patch)
    folder = copy_project(tmp_path / "copy")
    applied = subprocess.run(["git", "apply", str(patch.resolve())], cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    returncode, outcomes, output = pytest_in(folder, tests)
    assert returncode == 1, output
    assert any({"FAILED", "ERROR"} & set(of(test, outcomes)) for test in tests), output


def test_patch_without_its_header_is_refused(tmp_path):
    patch = tmp_path / "plain.patch"
    patch.write_text("--- a/evwell/rows.py\n+++ b/evwell/rows.py\n")
    with pytest.raises(ValueError, match="deliberate test bug"):
        caught_by(patch)
    patch.write_text("Deliberate test bug: nothing.\n\n--- a/evwell/rows.py\n+++ b/evwell/rows.py\n")
    with pytest.raises(ValueError, match="no 'Caught by:' test"):
        caught_by(patch)
