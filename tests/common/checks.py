import sys

passed = failed = 0


def check(label, condition, detail=""):
    global passed, failed
    if condition:
        passed += 1
        print(f"pass {label}")
    else:
        failed += 1
        print(f"FAIL {label}: {detail}")


def finish():
    """The summary line that tests/run.sh adds up, and the exit status."""
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
