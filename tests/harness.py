# Shared pieces of the Python tests
import os
import re
import sys

results = []
missed = []


# Read the suite's listed misses, each named by its function
def read_misses(path, suite):
    misses = {}
    if not os.path.exists(path):
        return misses
    with open(path) as file:
        for line in file:
            if re.match(r"^\s*(#|$)", line):
                continue
            found = re.match(r"^(\S+)\s+(\S+)\s+(.+)$", line.strip())
            if not found:
                raise ValueError(f"{path}: cannot read '{line.strip()}', expected a suite, a test and a reason")
            if found.group(1) == suite:
                misses[found.group(2)] = found.group(3)
    return misses


misses = read_misses(os.environ.get("MISSES", os.path.join(os.path.dirname(os.path.abspath(__file__)), "misses")),
                     os.path.basename(sys.argv[0]))


def case(name):
    def wrap(test):
        try:
            test()
            passed = True
            error = None
        except Exception as caught:
            passed = False
            error = caught
        if test.__name__ in misses:
            if passed:
                results.append(False)
                print(f"FAIL  {name}: passes but is listed in tests/misses; remove its line")
            else:
                missed.append(name)
                print(f"MISS  {name}: {error} (listed: {misses[test.__name__]})")
        else:
            results.append(passed)
            print(f"pass  {name}" if passed else f"FAIL  {name}: {error}")
        return test
    return wrap


def tally():
    print(f"{results.count(True)} passed, {results.count(False)} failed, {len(missed)} listed misses")
    return 0 if all(results) else 1
