import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LEFT_OUT = ("build", ".git", "__pycache__", ".pytest_cache")

# each defect that a review planted in a copy, and the test files that it names for it
PLANTED = {
    "datasheet_corners": ["tests/test_datasheet.py"],
    "latch_held_sample": ["tests/test_latch_bench.py"],
    "div2_period_tolerance": ["tests/test_div2_bench.py"],
    "bias_loop_bandwidth": ["tests/test_bias_loop.py"],
    "constraint_transposed": ["tests/test_char.py", "tests/test_verilog.py", "tests/test_datasheet.py"],
    "divider_clock_state": ["tests/test_char.py", "tests/test_datasheet.py"],
    "latch_leakage_labels": ["tests/test_char.py", "tests/test_datasheet.py"],
}


def planted_copy(folder, name):
    tree = folder / "tree"
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns(*LEFT_OUT))
    patch = CASES / f"planted_{name}.patch"
    done = subprocess.run(["patch", "-p1", "-s", "--no-backup-if-mismatch", "-i", str(patch)], cwd=tree,
                          capture_output=True, text=True)
    assert done.returncode == 0, f"{patch.name} does not apply: {done.stdout}{done.stderr}"
    return tree


def test_every_patch_is_listed_and_says_what_it_is():
    found = {path.name[len("planted_"):-len(".patch")] for path in CASES.glob("planted_*.patch")}
    assert found == set(PLANTED)
    for name in PLANTED:
        assert (CASES / f"planted_{name}.patch").read_text().startswith("Deliberate test bug:"), name


@pytest.mark.parametrize("name", PLANTED)
def test_planted_defect_fails_its_tests(tmp_path, name):
    # The first failure is enough, so the run stops there.
    tree = planted_copy(tmp_path, name)
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", *PLANTED[name]],
                          cwd=tree, capture_output=True, text=True, timeout=900)
    assert done.returncode == 1, f"pytest exits with {done.returncode} on {name}:\n{done.stdout[-2000:]}"
    assert " failed" in done.stdout
