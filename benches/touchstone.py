"""Touchstone v1 writer for the front end's 4-port S-parameters (benches/touchstone.sp).

    python benches/touchstone.py OUT.s4p SWEEP.txt [MORE.txt ...] [--comment TEXT ...]

Reads what benches/touchstone.sp writes with ngspice's wrdata (wr_vecnames, wr_singlescale): a header
line "frequency" followed by each of s_1_1, s_1_2, ..., s_4_4 twice (its real and imaginary columns),
then one row a frequency of 33 numbers. The files are joined in the order given (the dec 40 sweep,
then the point at 20 GHz), so their frequencies must rise strictly throughout. Writes the Touchstone
v1 file "# HZ S RI R 50" in the layout of the format for four ports: four lines a frequency, the
frequency and row 1 (S11 S12 S13 S14 as real, imaginary pairs) on the first, rows 2 to 4 on the next.

A missing, empty or garbled input (a wrong header, a short or unreadable row, a number that is not
finite, frequencies that do not rise) writes nothing and exits 2 with one line saying why.
"""

import argparse
import math
import os
import sys

PORTS = 4
NAMES = [f"s_{i}_{j}" for i in range(1, PORTS + 1) for j in range(1, PORTS + 1)]
COLUMNS = 1 + 2 * len(NAMES)


class InputError(Exception):
    """A missing or garbled input file."""


def read_wrdata(path):
    """Rows (frequency, [16 complex S, row by row]) from one wrdata file."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    with open(path) as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if not lines:
        raise InputError(f"{path}: empty")
    header = lines[0].split()
    expected = ["frequency"] + [n for n in NAMES for _ in (0, 1)]
    if header != expected:
        raise InputError(f"{path}: header is not frequency and s_1_1 ... s_4_4 as real, imaginary pairs")
    rows = []
    for k, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != COLUMNS:
            raise InputError(f"{path}:{k}: {len(fields)} columns, expected {COLUMNS}")
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise InputError(f"{path}:{k}: a column is not a number") from None
        if not all(math.isfinite(v) for v in values):
            raise InputError(f"{path}:{k}: a value is not finite")
        s = [complex(values[1 + 2 * n], values[2 + 2 * n]) for n in range(len(NAMES))]
        rows.append((values[0], s))
    if not rows:
        raise InputError(f"{path}: no data rows")
    return rows


def join(paths):
    """All rows of the files in order; the frequencies must be positive and rise strictly."""
    rows = []
    for path in paths:
        rows.extend(read_wrdata(path))
    last = 0.0
    for f, _ in rows:
        if not f > last:
            raise InputError(f"frequency {f:g} Hz does not rise above {last:g} Hz")
        last = f
    return rows


def format_touchstone(rows, comments=()):
    """The Touchstone v1 text for a 4-port: option line, then four lines a frequency."""
    out = [f"! {c}" for c in comments]
    out.append("# HZ S RI R 50")
    for f, s in rows:
        for i in range(PORTS):
            pairs = " ".join(f"{v.real: .10e} {v.imag: .10e}" for v in s[PORTS * i:PORTS * (i + 1)])
            lead = f"{f:.10e}" if i == 0 else " " * len(f"{f:.10e}")
            out.append(f"{lead} {pairs}")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="ngspice wrdata of S_1_1 ... S_4_4 to a Touchstone v1 .s4p")
    ap.add_argument("out", help="the .s4p file to write")
    ap.add_argument("inputs", nargs="+", help="wrdata files, joined in this order")
    ap.add_argument("--comment", action="append", default=[], help="a comment line for the file's head")
    args = ap.parse_args(argv)
    if not args.out.endswith(".s4p"):
        print(f"touchstone.py: {args.out}: a 4-port Touchstone file must end in .s4p", file=sys.stderr)
        return 2
    try:
        rows = join(args.inputs)
    except InputError as e:
        print(f"touchstone.py: {e}", file=sys.stderr)
        return 2
    text = format_touchstone(rows, args.comment)
    with open(args.out, "w") as fh:
        fh.write(text)
    print(f"{args.out}: {len(rows)} points, {rows[0][0]:g} to {rows[-1][0]:g} Hz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
