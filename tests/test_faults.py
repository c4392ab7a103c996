"""Each deliberate bug in tests/faults must be caught: the tests named on its "Caught by:" lines
pass on a clean copy of model/, benches/, rtl/ and tests/ and fail on a copy with the patch applied."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def guarded_tests(patch):
    return re.findall(r"^Caught by: (\S+)$", patch.read_text(), flags=re.MULTILINE)


def copy_project(folder):
    # benches/ for the stage-curve plan that the decoder tests sample through, rtl/ for the
    # sequencer's bench
    ignore = shutil.ignore_patterns("__pycache__", ".pytest_cache")
    for name in ("model", "benches", "rtl", "tests"):
        shutil.copytree(ROOT / name, folder / name, ignore=ignore)


def run_tests(folder, tests):
    environment = {k: v for k, v in os.environ.items() if k != "PYTEST_ADDOPTS"}
    environment["PYTHONDONTWRITEBYTECODE"] = "1"
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *tests],
                          cwd=folder, env=environment, capture_output=True, text=True)


def test_faults_present():
    assert {p.name for p in FAULTS} >= {"decoder_sign.patch", "decoder_ideal_gain.patch",
                                         "sweep_unchecked.patch", "sequencer_frame_early.patch"}
    for patch in FAULTS:
        assert patch.read_text().startswith("Deliberate test bug"), patch.name
        tests = guarded_tests(patch)
        assert tests, f"{patch.name} names no test that catches it"
        for test in tests:
            file, _, name = test.partition("::")
            assert f"def {name}(" in (ROOT / file).read_text(), f"{patch.name}: no test {test}"


def test_faults_clean_copy_passes(tmp_path):
    copy_project(tmp_path)
    tests = sorted({t for patch in FAULTS for t in guarded_tests(patch)})
    result = run_tests(tmp_path, tests)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("patch", FAULTS, ids=[p.stem for p in FAULTS])
def test_fault_caught(tmp_path, patch):
    tool = shutil.which("patch")
    assert tool, "the patch program is not installed"
    copy_project(tmp_path)
    applied = subprocess.run([tool, "-p1", "--batch", "--forward", "-i", str(patch)],
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch.name} no longer applies:\n{applied.stdout}{applied.stderr}"
    for test in guarded_tests(patch):
        result = run_tests(tmp_path, [test])
        # exit code 1: tests ran and some failed (not a collection or usage error)
        assert result.returncode == 1, f"{test} not failing under {patch.name}:\n{result.stdout}{result.stderr}"
        assert "failed" in result.stdout
