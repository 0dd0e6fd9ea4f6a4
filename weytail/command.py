"""What the command benches share: their arguments and one ngspice run with its failure check."""

import argparse
import os
import subprocess
from pathlib import Path

from . import logscan


def parser(prog):
    """Arguments of a command bench, defaulting to what signoff sets."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    return parser


def missing_inputs(args):
    """A message when the kit header or the cells are not given."""
    if not args.header or not args.netlist:
        return "needs SIGNOFF_HEADER and SIGNOFF_NETLIST (or --header, --netlist)"
    return None


def ngspice(folder, deck, log):
    """Run a deck in batch mode; return its output lines and the lines that void the run."""
    folder = Path(folder)
    with open(folder / log, "w") as handle:  # stdbuf keeps stderr notes in order with the printed lines
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    lines = (folder / log).read_text(errors="replace").splitlines()
    failed = [line for line in lines if line.lower().startswith(("error", "fatal")) or "too small" in line]
    failed += logscan.scan(lines)[0]
    if done.returncode != 0:
        failed.insert(0, f"exit code {done.returncode}")
    return lines, failed
