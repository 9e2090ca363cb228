"""Write generated files, or with --check report those that are out of date."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def write_or_check(targets, argv):
    """targets maps a path under the project root to its text; returns an exit status."""
    check = "--check" in argv[1:]
    stale = []
    for relative, text in targets.items():
        path = ROOT / relative
        if check:
            if not path.exists() or path.read_text() != text:
                stale.append(str(relative))
        else:
            path.write_text(text)
    if stale:
        print("out of date: " + ", ".join(stale), file=sys.stderr)
        return 1
    return 0
