"""Writes the macro's own extraction, build/merged/genpadrx.spice, which signoff/genpadrx_macro.toml names
as the cell genpadrx's `extracted` netlist.

Magic cannot extract the kit's inductor2, so the macro is extracted without its six inductors and they
are added back as ip/genpadrx_macro.sp places them:
  1. `signoff extract signoff/extract/genpadrx_wiring.toml genpadrx_wiring`: Magic's capacitance-only
     netlist of build/layout/genpadrx_wiring.gds (the drawing without its inductors, their lead nets
     labelled as ports), matched against the schematic, in build/extracted/genpadrx_wiring.spice;
  2. its identical parallel fingers merged into one device, m = count (layout/merge_fingers.py, plain
     mode, as the ladder core, the rail clamp and the decoupling block are merged): copies made with m
     share one mismatch draw, and no row of the macro (its return loss and its eye,
     signoff/genpadrx_macro.toml) measures mismatch, so merging takes nothing from them while it cuts
     thousands of finger lines (the clamp's and the decoupling block's) to tens;
  3. one flat .subckt genpadrx: the merged wiring's lines in place of ip/genpadrx_macro.sp's instance XW
     of genpadrx_wiring, each of its own nets named xw_NET (as a flat extraction names an instance's
     nets, x1/n as x1_n, and as signoff reads a probe of the schematic's path, v(xdut.xw.xc.cg) as
     xdut.xw_xc_cg), its ports as XW joins them; then the six inductor2 instances as ip/genpadrx_macro.sp
     places them, each {param} of the inductors' geometry replaced by its number from
     models/inductors.sp (`make inductors`).

    python layout/macro_netlist.py        (make macro-netlist; SIGNOFF names the signoff command)

Exits 1 with one line saying why when an input is missing, the extraction fails or writes nothing, the
merged ports differ from the schematic's, a parameter has no number, or a line of the wiring is none of
the elements that step 3 reads; the old output is removed first, so a failed run leaves none for signoff
to read.
"""
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from merge_fingers import MOS, OTHER, NetlistError, _logical_lines, merge  # noqa: E402

CONFIG = "signoff/extract/genpadrx_wiring.toml"
GDS = "build/layout/genpadrx_wiring.gds"
EXTRACTED = "build/extracted/genpadrx_wiring.spice"
MACRO = "ip/genpadrx_macro.sp"
GEOMETRY = "models/inductors.sp"
OUT = "build/merged/genpadrx.spice"
FEEDS = "build/layout/genpadrx_feeds.sp"


def fail(why):
    print(f"macro_netlist: {why}", file=sys.stderr)
    sys.exit(1)


def lines_of(text):
    """The lines with '+' continuations joined (merge_fingers.py's reader)."""
    try:
        return [line for _, line in _logical_lines(text)]
    except NetlistError as err:
        fail(str(err))


def subckt(text, name):
    """The .subckt NAME line and the lines up to its .ends, continuations joined."""
    body, inside = [], False
    for line in lines_of(text):
        tok = line.split()
        if tok[:1] and tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1] == name
        if inside:
            body.append(line)
            if tok[:1] and tok[0].lower() == ".ends":
                return body
    fail(f"no .subckt {name} ... .ends in the text read")


def top_cell(macro, geometry):
    """The lines of the macro's .subckt genpadrx as ip/genpadrx_macro.sp writes it (its comments left
    out), each {param} replaced by its number from the .param lines of models/inductors.sp."""
    values = dict(re.findall(r"(\w+)=(\S+)", "\n".join(
        l for l in geometry.splitlines() if l.lower().startswith(".param"))))
    top = []
    for line in subckt(macro, "genpadrx"):
        if line.startswith("*"):
            continue
        for name in re.findall(r"\{([^}]*)\}", line):
            if name not in values:
                fail(f"{MACRO}: {{{name}}} has no number in {GEOMETRY}")
            line = line.replace("{" + name + "}", values[name])
        top.append(line)
    if sum(" inductor2 " in l for l in top) != 6 or sum(" genpadrx_wiring" in l for l in top) != 1:
        fail(f"{MACRO}'s genpadrx is not the wiring and six inductor2 instances")
    return top


def flatten(wiring, top):
    """The macro as one flat .subckt genpadrx: TOP's lines (top_cell's) with its instance of
    genpadrx_wiring replaced by the lines of WIRING's .subckt genpadrx_wiring, each port net as the
    instance joins it and every other net NET as xw_NET. Only the elements that the extraction writes
    are read: capacitors and resistors (C, R: two nets; R for the tie that holds a floating net to 0) and
    the kit's devices (X, nets up to the model); anything else stops."""
    body = subckt(wiring, "genpadrx_wiring")
    inst = [l for l in top if l.split()[-1:] == ["genpadrx_wiring"]]
    if len(inst) != 1:
        fail(f"{MACRO}'s genpadrx has {len(inst)} instances of genpadrx_wiring, not 1")
    prefix = inst[0].split()[0].lower() + "_"
    ports, nets = body[0].split()[2:], inst[0].split()[1:-1]
    if len(ports) != len(nets):
        fail(f"{MACRO}: {inst[0].split()[0]} joins {len(nets)} nets to genpadrx_wiring's {len(ports)} ports")
    joins = dict(zip(ports, nets))
    names = {l.split()[0].lower() for l in top[1:-1]}

    def net(name):
        return joins.get(name, name if name == "0" else prefix + name)

    out = []
    for line in body[1:-1]:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        kind = tok[0][0].upper()
        if kind in "CR":
            pins = 2
        elif kind == "X" and any(t in MOS or t in OTHER for t in tok):
            pins = next(i for i, t in enumerate(tok) if t in MOS or t in OTHER) - 1
        else:
            fail(f"{OUT}: genpadrx_wiring's line is no capacitor, resistor or kit device: {line}")
        if tok[0].lower() in names:
            fail(f"{OUT}: genpadrx_wiring's {tok[0]} has the name of a line of {MACRO}'s genpadrx")
        out.append(" ".join([tok[0]] + [net(t) for t in tok[1:1 + pins]] + tok[1 + pins:]))
    return top[:1] + out + [l for l in top[1:] if l is not inst[0]]


def with_feeds(top, feeds_text):
    """The macro's lines with each inductor instance XL<k><P|N> given lfeed=, its two feeds' inductance
    from the .param feed_l<k><p|n> lines that layout/genpadrx.py writes; every inductor must have one."""
    feeds = dict(re.findall(r"(feed_l\d[pn])=(\S+)", feeds_text))
    out, given = [], 0
    for line in top:
        m = re.match(r"XL(\d)([PN]) ", line)
        if m:
            key = f"feed_l{m.group(1)}{m.group(2).lower()}"
            if key not in feeds:
                fail(f"{FEEDS} has no {key}")
            line, given = f"{line} lfeed={feeds[key]}", given + 1
        out.append(line)
    if given != 6:
        fail(f"{given} inductor instances XL<k><P|N> took a feed, not 6")
    return out


def main():
    os.chdir(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))  # the project's root
    for path in (CONFIG, GDS, MACRO, GEOMETRY):
        if not os.path.isfile(path):
            fail(f"missing input {path}" + (" (the drawing script writes it: make macro-layout)"
                                            if path == GDS else ""))
    if os.path.exists(OUT):
        os.remove(OUT)

    # 1. Magic's netlist of the drawing without its inductors
    start = time.time()
    cmd = [os.environ.get("SIGNOFF", "signoff"), "extract", CONFIG, "genpadrx_wiring"]
    if subprocess.run(cmd).returncode != 0:
        fail(f"'{' '.join(cmd)}' failed")
    if not os.path.isfile(EXTRACTED) or os.path.getmtime(EXTRACTED) < start:
        fail(f"'{' '.join(cmd)}' wrote no {EXTRACTED}")

    # 2. identical parallel fingers merged (no row of the macro measures mismatch)
    with open(EXTRACTED) as fh:
        try:
            wiring, before, after = merge(fh.read())
        except NetlistError as err:
            fail(f"{EXTRACTED}: {err}")
    if before == 0:
        fail(f"{EXTRACTED}: no device of the kit in the netlist")
    with open(MACRO) as fh:
        macro = fh.read()
    ports = subckt(macro, "genpadrx_wiring")[0].split()[2:]
    if subckt(wiring, "genpadrx_wiring")[0].split()[2:] != ports:
        fail(f"the ports of {EXTRACTED}'s genpadrx_wiring are not {MACRO}'s: {' '.join(ports)}")

    # 3. the macro: the wiring and the six inductors with their numeric geometry, each with its feeds'
    # inductance (lfeed, on paper from the drawing: the capacitance-only extraction has none)
    with open(GEOMETRY) as fh:
        top = top_cell(macro, fh.read())
    if not os.path.isfile(FEEDS):
        fail(f"missing input {FEEDS} (the drawing script writes it: make macro-layout)")
    with open(FEEDS) as fh:
        top = with_feeds(top, fh.read())
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    with open(OUT + ".tmp", "w") as fh:
        fh.write(f"* generated by layout/macro_netlist.py (make macro-netlist) from {GDS} ({EXTRACTED}, "
                 f"merged by layout/merge_fingers.py: {before} devices into {after}), {MACRO} and "
                 f"{GEOMETRY}, with the feeds' inductance of {FEEDS}; do not edit\n")
        fh.write(f"* the macro, flat: the wiring extracted by Magic (its own nets as xw_NET) and the six "
                 f"inductors as {MACRO} places them, with the geometry of {GEOMETRY}\n")
        fh.write("\n".join(flatten(wiring, top)) + "\n")
    os.replace(OUT + ".tmp", OUT)
    print(f"macro_netlist: {before} devices into {after} and six inductor2 -> {OUT}")


if __name__ == "__main__":
    main()
