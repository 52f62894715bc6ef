"""Merges the identical parallel fingers of an extracted netlist into one device with m = count.

Magic extracts one MOS a finger: the rail clamp's 10 mm device comes out as 1000 devices of 10 um,
which set the cost of every bench that simulates the clamp's extraction. Fingers that lie in parallel
(the same gate, bulk and pair of drain/source nets) with the same model and the same sizes and
junction areas are one device m times over, so this script writes them as one line with m = count.
A finger whose drain and source are the other way round is the same device with its drain and
source junctions exchanged: it is turned round (nets and ad/as, pd/ps exchanged) before it is
compared (unless a junction area is zero: the kit's MOS subcircuits then compute both areas
themselves, so drain and source are not alike). Every other line (capacitors, resistors of the wiring, comments, .subckt/.ends) is kept
as it stands, and so is any device line that has no twin.

Copies made with m share one mismatch draw. The kit draws a device's dL and dW once an instance,
whatever its area, so fingers written one instance each average those draws, and the same fingers
merged into one instance (m = count) draw as the kit draws the one device of the schematic. Merging
is wrong only where it joins fingers of two devices of the schematic, whose mismatch must stay apart.
By default every group of identical parallel fingers is merged (the ladder core and the rail clamp,
where no row measures mismatch).

With --schematic SCHEMATIC.sp, only the fingers of the schematic's own devices are merged, each
device's into one line (the cml_buffer's pair, whose offset a row measures): an extracted device is
taken as a finger of the schematic device of the same model on the same nets (gate, bulk and the
drain and source either way round; a resistor's two ends either way round and its bulk); every other
device (the dummies) is kept as written. The script stops when two devices of the schematic share
their model and nets (their fingers could not be told apart), when a device's fingers do not come
to one line (they differ in size or junction area), when a device has no finger, or when a MOS
device's fingers do not add up to its width (w x m, within 1 %).

    python layout/merge_fingers.py [--schematic SCHEMATIC.sp] IN.spice OUT.spice

Exits 2 with one line saying why on a netlist it cannot read (no .subckt, a device line it cannot
parse, a continuation with nothing before it, a parameter without a value), or on a schematic whose
devices it cannot merge as above.
"""
import re
import sys

# The kit's MOS subcircuits (d g s b): these are merged, with drain and source turned round.
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
# Other subcircuits of the kit that Magic writes (pins, then the model, then parameters): merged only
# where every pin and parameter is the same, as written.
OTHER = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim"}
PARAM = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*)=(\S+)$")


class NetlistError(ValueError):
    """The netlist cannot be read as an extracted netlist."""


def _logical_lines(text):
    """The netlist's lines with '+' continuations joined; each as (first line number, text)."""
    out = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not out or out[-1][1].startswith("*") or not out[-1][1].strip():
                raise NetlistError(f"line {n}: a continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((n, line))
    return out


def _device(n, line):
    """An X line of a kit device as (name, pins, model, params as an ordered list of (key, text)), or
    None for an X line of any other subcircuit."""
    tok = line.split()
    models = [i for i, t in enumerate(tok) if t in MOS or t in OTHER]
    if not models:
        return None
    i = models[0]
    if i < 2:
        raise NetlistError(f"line {n}: {tok[i]} with no pins: {line}")
    params = []
    for t in tok[i + 1:]:
        m = PARAM.match(t)
        if not m:
            raise NetlistError(f"line {n}: cannot read the parameter '{t}': {line}")
        params.append((m.group(1).lower(), m.group(2)))
    if tok[i] in MOS and len(tok[1:i]) != 4:
        raise NetlistError(f"line {n}: {tok[i]} wants four pins (d g s b): {line}")
    return tok[0], tok[1:i], tok[i], params


def _nonzero(text):
    """True for a junction area given and not zero: the kit's MOS subcircuits compute both areas
    themselves when as is 0, so a device with a zero area is not turned round (its drain and source
    are not the same to the model)."""
    try:
        return text is not None and float(re.sub(r"[a-zA-Z]+$", "", text)) != 0.0
    except ValueError:
        raise NetlistError(f"cannot read the junction area '{text}'")


def _canonical(pins, model, params):
    """The device's key: a MOS turned so that its drain net is the smaller of the two (its ad/pd and
    as/ps exchanged with it), m left out. Returns (key, pins, params) of the turned device and m."""
    p = dict(params)
    mult = float(p.pop("m", "1"))
    order = [k for k, _ in params if k != "m"]
    if model in MOS and _nonzero(p.get("as")) and _nonzero(p.get("ad")):
        d, g, s, b = pins
        if (s, p.get("as"), p.get("ps")) < (d, p.get("ad"), p.get("pd")):
            d, s = s, d
            for x, y in (("ad", "as"), ("pd", "ps")):
                if x in p or y in p:
                    p[x], p[y] = p.get(y), p.get(x)
            pins = [d, g, s, b]
    key = (model, tuple(pins), tuple((k, p.get(k)) for k in sorted(p)))
    return key, pins, [(k, p[k]) for k in order if p.get(k) is not None], mult


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


def _number(text):
    """A SPICE number with its scale suffix (36u, 0.20u, 1.5meg, 4)."""
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", text.lower())
    if not m:
        raise NetlistError(f"cannot read the number '{text}'")
    return float(m.group(1)) * _SCALE.get(m.group(2), 1.0)


def _nets(pins, model):
    """A device's nets as the schematic and the extraction both write them: a MOS's drain and source
    either way round, with its gate and bulk; a resistor's or capacitor's two ends either way round,
    with the rest of its pins. Names are compared in lower case, as SPICE reads them (Magic writes a
    cell's inner nets in lower case: the mirror's NREF is nref)."""
    pins = [p.lower() for p in pins]
    if model in MOS:
        d, g, s, b = pins
        return (model, frozenset((d, s)), g, b)
    return (model, frozenset(pins[:2]), tuple(pins[2:]))


def schematic_devices(text, cell):
    """The kit devices of the schematic's .subckt CELL: {nets: (name, model, total MOS width or None)},
    their nets as _nets gives them. Two devices on the same model and nets stop the script."""
    lines, inside, devs = _logical_lines(text), False, {}
    for n, line in lines:
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
            continue
        if tok[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not tok[0].upper().startswith("X"):
            continue
        dev = _device(n, line)
        if dev is None:
            continue
        name, pins, model, params = dev
        p = dict(params)
        width = _number(p["w"]) * _number(p.get("m", "1")) if model in MOS and "w" in p else None
        key = _nets(pins, model)
        if key in devs:
            raise NetlistError(f"{devs[key][0]} and {name} of {cell} share their model and nets: their "
                               "fingers could not be told apart")
        devs[key] = (name, model, width)
    if not devs:
        raise NetlistError(f"no kit device in .subckt {cell} of the schematic")
    return devs


def _cell_name(lines):
    for _, line in lines:
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            if len(tok) < 2:
                raise NetlistError("a .subckt line with no name")
            return tok[1]
    raise NetlistError("no .subckt line: not an extracted cell")


def merge(text, schematic=None):
    """The netlist text with its identical parallel devices merged; returns (text, devices before,
    devices after). With the schematic's text, only the fingers of its devices are merged, each
    device's into one line, and every other device line is kept as written (see the module's text)."""
    lines = _logical_lines(text)
    cell = _cell_name(lines)
    owners = schematic_devices(schematic, cell) if schematic is not None else None
    out, groups, before, kept, found = [], {}, 0, 0, {}
    for n, line in lines:
        if not line.upper().startswith("X"):
            out.append(line)
            continue
        dev = _device(n, line)
        if dev is None:
            out.append(line)
            continue
        before += 1
        name, pins, model, params = dev
        if owners is not None:
            owner = _nets(pins, model)
            if owner not in owners:
                out.append(line)  # no device of the schematic (a dummy): kept as written
                kept += 1
                continue
            p = dict(params)
            if model in MOS:
                found.setdefault(owner, [set(), 0.0])
                found[owner][1] += _number(p.get("w", "0")) * _number(p.get("m", "1"))
            else:
                found.setdefault(owner, [set(), None])
        key, pins, params, mult = _canonical(pins, model, params)
        if owners is not None:
            found[owner][0].add(key)
        if key in groups:
            groups[key][3] += mult
            continue
        groups[key] = [name, pins, model, mult, params]
        out.append(key)  # the group's line, written once its count is known
    if owners is not None:
        for nets, (name, model, width) in owners.items():
            if nets not in found:
                raise NetlistError(f"no finger of {name} ({model}) in the extraction")
            keys, drawn = found[nets]
            if len(keys) != 1:
                raise NetlistError(f"the fingers of {name} fall in {len(keys)} groups of different sizes or "
                                   "junction areas: they cannot be one line")
            if width is not None and abs(drawn - width) > 0.01 * width:
                raise NetlistError(f"the fingers of {name} add up to {drawn * 1e6:g} um, not its "
                                   f"{width * 1e6:g} um")
    text_out = []
    for item in out:
        if isinstance(item, tuple):
            name, pins, model, mult, params = groups[item]
            words = [name] + list(pins) + [model] + [f"{k}={v}" for k, v in params]
            if mult != 1:
                words.append(f"m={mult:g}")
            text_out.append(" ".join(words))
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n", before, len(groups) + kept


def main(argv):
    args, schematic = list(argv[1:]), None
    if args[:1] == ["--schematic"] and len(args) >= 2:
        schematic, args = args[1], args[2:]
    if len(args) != 2:
        print("usage: merge_fingers.py [--schematic SCHEMATIC.sp] IN.spice OUT.spice", file=sys.stderr)
        return 2
    src, dst = args
    try:
        with open(src) as fh:
            text = fh.read()
        sch = None
        if schematic is not None:
            with open(schematic) as fh:
                sch = fh.read()
        merged, before, after = merge(text, sch)
    except (OSError, NetlistError) as err:
        print(f"merge_fingers: {src}: {err}", file=sys.stderr)
        return 2
    if before == 0:
        print(f"merge_fingers: {src}: no device of the kit in the netlist", file=sys.stderr)
        return 2
    what = ("identical parallel fingers merged (m = count)" if schematic is None else
            f"each device of {schematic}: its fingers merged into one line (m = count), other devices as written")
    with open(dst, "w") as fh:
        fh.write(f"* generated by layout/merge_fingers.py from {src}: {what}, {before} devices into {after}; "
                 "every other line kept\n")
        fh.write(merged)
    print(f"merge_fingers: {src}: {before} devices into {after} -> {dst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
