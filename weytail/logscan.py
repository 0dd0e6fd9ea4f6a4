"""Fails when any ngspice log under a folder shows a singular matrix or a fallback to a transient operating point.

    python3 -m weytail.logscan FOLDER
"""

import re
import sys
from pathlib import Path

HAZARD = re.compile(r"singular|transient op", re.IGNORECASE)


def hazards(folder):
    """(log, line) pairs of every hazard line, and the number of logs read."""
    logs = sorted(path for pattern in ("run.log", "trim.log") for path in Path(folder).rglob(pattern))
    found = [(path, line.strip()) for path in logs
             for line in path.read_text(errors="replace").splitlines() if HAZARD.search(line)]
    return found, len(logs)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or not Path(argv[0]).is_dir():
        print("weytail.logscan: give a folder that exists", file=sys.stderr)
        return 2
    found, count = hazards(argv[0])
    if count == 0:
        print(f"weytail.logscan: no ngspice log under {argv[0]}", file=sys.stderr)
        return 1
    for path, line in found:
        print(f"{path}: {line}")
    print(f"logscan: {count} logs read, {len(found)} hazard lines")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
