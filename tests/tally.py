"""Tally of the project's case runners: a line for each case and a total"""


def run_checks(checks):
    """Run (name, check) pairs, where check() returns (problems, note).

    Prints pass or FAIL for each case and the counts, and returns the exit
    status: 1 when any case failed or when there was no case at all.
    """
    passed = failed = 0
    for name, check in checks:
        problems, note = check()
        if problems:
            failed += 1
            print(f"FAIL {name}: " + "; ".join(problems))
        else:
            passed += 1
            print(f"pass {name}: {note}" if note else f"pass {name}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed or not passed else 0
