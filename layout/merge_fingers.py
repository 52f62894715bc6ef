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

Copies made with m share one mismatch draw, so a device whose mismatch a row measures (the buffer's
pair and loads, the tail mirror) must never go through this script: the Makefile merges only the
ladder core and the rail clamp, where no row measures mismatch.

    python layout/merge_fingers.py IN.spice OUT.spice

Exits 2 with one line saying why on a netlist it cannot read (no .subckt, a device line it cannot
parse, a continuation with nothing before it, a parameter without a value).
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


def merge(text):
    """The netlist text with its identical parallel devices merged; returns (text, devices before,
    devices after)."""
    lines = _logical_lines(text)
    if not any(l.lower().startswith(".subckt") for _, l in lines):
        raise NetlistError("no .subckt line: not an extracted cell")
    out, groups, before = [], {}, 0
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
        key, pins, params, mult = _canonical(pins, model, params)
        if key in groups:
            groups[key][3] += mult
            continue
        groups[key] = [name, pins, model, mult, params]
        out.append(key)  # the group's line, written once its count is known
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
    return "\n".join(text_out) + "\n", before, len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as fh:
            text = fh.read()
        merged, before, after = merge(text)
    except (OSError, NetlistError) as err:
        print(f"merge_fingers: {argv[1]}: {err}", file=sys.stderr)
        return 2
    if before == 0:
        print(f"merge_fingers: {argv[1]}: no device of the kit in the netlist", file=sys.stderr)
        return 2
    with open(argv[2], "w") as fh:
        fh.write(f"* generated by layout/merge_fingers.py from {argv[1]}: identical parallel fingers "
                 f"merged (m = count), {before} devices into {after}; every other line kept\n")
        fh.write(merged)
    print(f"merge_fingers: {argv[1]}: {before} devices into {after} -> {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
