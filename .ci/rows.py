"""Count the specification rows of a sign-off report: N passed, N failed.

A row on the pending list is neither; failed counts only the others, and a
failed count above zero exits 1.
"""

import json
import sys


def main(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"rows: no specification rows in {path}: {error}", file=sys.stderr)
        return 1
    passed = sum(item["status"] == "pass" for item in items)
    failed = sum(item["status"] != "pass" and "pending" not in item for item in items)
    pending = len(items) - passed - failed
    print(f"{pending} pending")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
