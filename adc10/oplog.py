"""Fails a bench whose ngspice run fell back to a transient operating point."""

import os
import sys
from pathlib import Path

FALLBACK = "transient op"


def fell_back(text):
    return FALLBACK in text.lower()


def check(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"oplog: no ngspice log at {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SystemExit(f"oplog: {path} is empty")
    if fell_back(text):
        raise SystemExit(f"oplog: {path} shows a transient operating point, so latches and floating nodes are arbitrary")


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if len(argv) > 1:
        check(argv[1])
    elif folder:
        check(Path(folder) / "run.log")
    else:
        raise SystemExit("oplog: give a log, or run under signoff with SIGNOFF_DIR set")


if __name__ == "__main__":
    main(sys.argv)
