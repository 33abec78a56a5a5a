"""The project's Python tests' tally: each case prints 'ok' or 'FAIL' with
its name, and the script's exit status is the count of failures."""
import sys

failures = 0


def check(name, condition, detail=""):
    global failures
    print(("ok   " if condition else "FAIL ") + name + ("" if condition else f": {detail}"))
    failures += 0 if condition else 1


def finish(summary=False):
    """Ends the script with the count of failures as its exit status."""
    if summary:
        print(f"{failures} failed")
    sys.exit(failures)
