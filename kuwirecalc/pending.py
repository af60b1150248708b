"""CI's reading of signoff/pending: every row needs a reason, and no row may be an accuracy check."""

import re
import sys
from pathlib import Path

# sign-off checks and project parts whose misses fail CI and never stand on the list
ACCURACY_CHECKS = {"reference", "arcs"}
ACCURACY_WORDS = re.compile(r"median|unseen|timed_?paths?|accuracy", re.I)


class PendingError(Exception):
    pass


def rows(text, source="signoff/pending"):
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{source}:{number}: row {parts[0]} has no reason")
        if parts[0].count(":") < 1:
            raise PendingError(f"{source}:{number}: key {parts[0]} is not NAME:CHECK[:ITEM]")
        found.append((number, parts[0], parts[1].strip()))
    return found


def accuracy_rows(found):
    """Rows whose key is an accuracy check."""
    return [(number, key) for number, key, _ in found
            if key.split(":")[1] in ACCURACY_CHECKS or ACCURACY_WORDS.search(key)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0] if argv else "signoff/pending")
    if not path.is_file():
        print(f"no pending list {path}", file=sys.stderr)
        return 1
    try:
        bad = accuracy_rows(rows(path.read_text(), str(path)))
    except PendingError as error:
        print(error, file=sys.stderr)
        return 1
    for number, key in bad:
        print(f"{path}:{number}: {key} is an accuracy check, which must pass and never stand on the list")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
