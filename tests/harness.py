# Shared pieces of the Python tests
results = []


def case(name):
    def wrap(test):
        try:
            test()
            results.append(True)
            print(f"pass  {name}")
        except Exception as error:
            results.append(False)
            print(f"FAIL  {name}: {error}")
        return test
    return wrap


def tally():
    print(f"{results.count(True)} passed, {results.count(False)} failed")
    return 0 if all(results) else 1
