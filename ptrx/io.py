"""Reading what a deck wrote and printing figures as the benches do (name = value)."""
import os
import sys

import numpy as np


class Missing(Exception):
    """A file, column or value a post script needs is absent."""


def run_dir():
    """The folder the deck ran in: $SIGNOFF_DIR, else the current folder."""
    return os.environ.get("SIGNOFF_DIR", os.getcwd())


def read_wrdata(name, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames: a header line of
    names, then rows. Returns a dict of the named columns; raises Missing for an absent file or name."""
    path = os.path.join(run_dir(), name)
    if not os.path.exists(path):
        raise Missing(f"{name} was not written")
    with open(path) as fh:
        head = fh.readline().split()
        data = np.loadtxt(fh, ndmin=2)
    if data.size == 0:
        raise Missing(f"{name} has no rows")
    out = {}
    for c in columns:
        if c not in head:
            raise Missing(f"{name} has no column {c}")
        out[c] = data[:, head.index(c)]
    return out


def read_log_values(names):
    """The figures the deck printed as 'name = value' in run.log (the last one printed of each), read in one
    pass; raises Missing for an absent log or name, or a value that is not a number."""
    path = os.path.join(run_dir(), "run.log")
    if not os.path.exists(path):
        raise Missing("run.log was not written")
    vals = {}
    with open(path, errors="replace") as fh:
        for line in fh:
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip() in names:
                try:
                    vals[parts[0].strip()] = float(parts[1].split()[0])
                except (ValueError, IndexError):
                    raise Missing(f"{parts[0].strip()} is not a number in run.log: {line.strip()}")
    for name in names:
        if name not in vals:
            raise Missing(f"run.log has no {name}")
    return vals


def read_log_value(name):
    """A figure the deck printed as 'name = value' in run.log (the last one printed)."""
    return read_log_values([name])[name]


def emit(name, value, fmt="{:.6g}"):
    """Print a figure the way the benches print them."""
    print(f"{name} = " + fmt.format(value))


def main(fn):
    """Run a post script's body; a Missing input or a non-finite figure exits non-zero."""
    try:
        fn()
    except Missing as exc:
        print(f"post: missing input: {exc}", file=sys.stderr)
        sys.exit(2)
