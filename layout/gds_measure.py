"""What the project's own layout measurements share (layout/lu_distance.py, layout/wide_space.py):
their command line, one GDS's top cell read flattened, a layer of it merged, and the figure tied to the
netlist that signoff judges. Each error prints one line, 'SCRIPT: why', and exits 2."""
import argparse
import os
import re
import sys

import klayout.db as db


class Measure:
    def __init__(self, prog, doc):
        self.prog = prog
        self.args = argparse.ArgumentParser(description=doc.splitlines()[0])
        self.args.add_argument("gds")
        self.args.add_argument("--cell", help="the top cell (default: the file's one top cell)")
        self.args.add_argument("--netlist", help="a netlist that must define the measured cell as a "
                               ".subckt (signoff's $SIGNOFF_NETLIST: the figure is then tied to the "
                               "circuit judged)")

    def fail(self, msg):
        print(f"{self.prog}: {msg}", file=sys.stderr)
        sys.exit(2)

    def read(self, argv=None):
        """Parses the command line and reads the GDS: (layout, top cell)."""
        opts = self.args.parse_args(argv)
        path = opts.gds
        if not os.path.isfile(path):
            self.fail(f"no such file: {path}")
        ly = db.Layout()
        try:
            ly.read(path)
        except Exception as exc:  # klayout raises RuntimeError on a garbled stream
            self.fail(f"cannot read {path}: {exc}")
        if opts.cell:
            top = ly.cell(opts.cell)
            if top is None:
                self.fail(f"{path} has no cell {opts.cell}")
        else:
            tops = ly.top_cells()
            if len(tops) != 1:
                self.fail(f"{path} has {len(tops)} top cells; name one with --cell")
            top = tops[0]
        self.path, self.netlist = path, opts.netlist
        return ly, top

    def report(self, note, figure, value):
        """The run's note on stderr ('SCRIPT: note') and its one figure line, 'figure = value' (2
        decimals) on stdout; returns the exit status, 0."""
        print(f"{self.prog}: {note}", file=sys.stderr)
        print(f"{figure} = {value:.2f}")
        return 0

    def check_netlist(self, name):
        """With --netlist, the measured top cell must be a .subckt of that netlist."""
        if self.netlist is None:
            return
        try:
            with open(self.netlist) as fh:
                text = fh.read()
        except OSError as exc:
            self.fail(f"cannot read the netlist {self.netlist}: {exc}")
        if not re.search(rf"^\s*\.subckt\s+{re.escape(name)}\b", text, re.I | re.M):
            self.fail(f"the netlist {self.netlist} defines no .subckt {name}")


def region(ly, top, ld):
    """The layer (number, datatype) of the top cell, flattened and merged (empty if not drawn)."""
    idx = ly.find_layer(*ld)
    if idx is None:
        return db.Region()
    reg = db.Region(top.begin_shapes_rec(idx))
    reg.merge()
    return reg
