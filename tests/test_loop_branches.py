# Side-by-side branches of the loop bench

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

spec = importlib.util.spec_from_file_location(
    "loop_bench", Path(__file__).resolve().parents[1] / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

BUSY = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end:\n    pass\n"


def busy_branch():
    subprocess.run([sys.executable, "-c", BUSY], check=True)
    return {"figure": 1.5}


def failing_branch():
    raise ValueError("no feedback edge")


def test_both_branches_return_their_results():
    print("running two branches that each wait for a busy child")
    results = loop.run_side_by_side({"one": busy_branch, "two": busy_branch})
    for result in results.values():
        assert result["figure"] == 1.5
        assert result["cpu_s"] >= 0.35


def test_cpu_covers_every_grandchild():
    print("checking that the parent's CPU counts both branches' children")
    before = loop.cpu_seconds()
    loop.run_side_by_side({"one": busy_branch, "two": busy_branch})
    assert loop.cpu_seconds() - before >= 0.7


def test_a_failed_branch_names_its_reason_and_gives_no_figure():
    print("checking a branch that raises")
    results = loop.run_side_by_side({"good": busy_branch, "bad": failing_branch})
    assert results["good"]["figure"] == 1.5
    assert results["bad"] == {"error": "ValueError: no feedback edge"}


def test_a_branch_that_dies_without_a_result_fails():
    print("checking a branch that exits without a result")
    results = loop.run_side_by_side({"good": busy_branch, "dead": lambda: os._exit(3)})
    assert results["good"]["figure"] == 1.5
    assert "exit code 3" in results["dead"]["error"]
