# Tests of the test runner and its listed misses
import os
import subprocess
import sys

from harness import case, tally

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
cases = os.path.join("tests", "cases", "runner")


# Run tests/run on the runner cases named, with a misses file
def run(*names, misses=os.path.join(cases, "misses"), jobs="1"):
    environment = dict(os.environ, MISSES=misses, TEST_JOBS=jobs)
    done = subprocess.run(["bash", "tests/run", *[os.path.join(cases, name) for name in names]],
                          cwd=root, env=environment, capture_output=True, text=True, timeout=300)
    lines = done.stdout.strip().splitlines()
    return done.returncode, lines


@case("a suite without a tally counts as one failure and the run ends with its tally")
def no_tally():
    code, lines = run("no_tally.test", "miss.test")
    assert code == 1, code
    assert lines[-1] == "1 passed, 1 failed, 1 listed misses", lines[-1]


@case("a suite that exits non-zero with no failed test counts as a failure")
def crash():
    code, lines = run("crash.test")
    assert code == 1, code
    assert lines[-1] == "1 passed, 1 failed, 0 listed misses", lines[-1]


@case("a listed case that fails is a miss and does not fail the run")
def listed_miss():
    code, lines = run("miss.test")
    assert code == 0, code
    assert lines[-1] == "1 passed, 0 failed, 1 listed misses", lines[-1]
    assert any(line.startswith("MISS listed") for line in lines), lines


@case("a listed case that passes fails the run")
def listed_passes():
    code, lines = run("passing_listed.test")
    assert code == 1, code
    assert lines[-1] == "1 passed, 1 failed, 0 listed misses", lines[-1]


@case("a misses file with a garbled line fails the suite")
def garbled_misses():
    path = os.path.join(root, "build", "tests", "runner_garbled_misses")
    with open(path, "w") as file:
        file.write("miss.test\n")
    code, lines = run("miss.test", misses=path)
    assert code == 1, code
    assert lines[-1] == "0 passed, 1 failed, 0 listed misses", lines[-1]


@case("two suites at a time give the same tally, each line under its suite's name")
def two_jobs():
    code, lines = run("no_tally.test", "miss.test", "crash.test", jobs="2")
    assert code == 1, code
    assert lines[-1] == "2 passed, 2 failed, 1 listed misses", lines[-1]
    assert any(line.startswith("miss.test: MISS listed") for line in lines), lines
    assert "tests/cases/runner/no_tally.test ended without a tally (exit 0)" in lines, lines


@case("a count of jobs that is not a whole number fails the run")
def garbled_jobs():
    for jobs in ("two", "0", "-1"):
        code, lines = run("miss.test", jobs=jobs)
        assert code == 1, (jobs, code)
        assert lines[-1].startswith("TEST_JOBS must be"), (jobs, lines[-1])


sys.exit(tally())
