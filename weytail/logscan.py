"""Fails when an ngspice log under a folder shows a singular matrix that the operating point did not get past,
or a fallback to a transient operating point.

    python3 -m weytail.logscan FOLDER

The kit's r3_cmc resistors can make the first Newton step of an operating point singular at their internal
nodes; ngspice then steps gmin and completes the solution. Such a warning is counted and printed but passes.
A singular matrix from a floating node is not resolved that way and fails.
"""

import re
import sys
from pathlib import Path

SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
RESOLVED = re.compile(r"stepping completed", re.IGNORECASE)
FAILED = re.compile(r"could not be simulated|singular matrix", re.IGNORECASE)
FALLBACK = re.compile(r"transient op", re.IGNORECASE)
LOOKAHEAD = 400


def scan(lines):
    """(hazard lines, resolved singular lines) of one log."""
    hazards, resolved = [], []
    for index, line in enumerate(lines):
        if FALLBACK.search(line):
            hazards.append(line.strip())
        elif SINGULAR.search(line):
            outcome = hazards
            for later in lines[index + 1:index + 1 + LOOKAHEAD]:
                if RESOLVED.search(later):
                    outcome = resolved
                    break
                if FAILED.search(later):
                    break
            outcome.append(line.strip())
    return hazards, resolved


def hazards(folder):
    """(log, line) pairs of every hazard, the number of resolved singular warnings, and the number of logs read."""
    logs = sorted(path for pattern in ("run.log", "trim.log", "loops.log", "dc.log") for path in Path(folder).rglob(pattern))
    found, resolved = [], 0
    for path in logs:
        bad, fine = scan(path.read_text(errors="replace").splitlines())
        found += [(path, line) for line in bad]
        resolved += len(fine)
    return found, resolved, len(logs)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or not Path(argv[0]).is_dir():
        print("weytail.logscan: give a folder that exists", file=sys.stderr)
        return 2
    found, resolved, count = hazards(argv[0])
    if count == 0:
        print(f"weytail.logscan: no ngspice log under {argv[0]}", file=sys.stderr)
        return 1
    for path, line in found:
        print(f"{path}: {line}")
    print(f"logscan: {count} logs read, {len(found)} hazards, {resolved} singular first steps resolved by gmin stepping")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
