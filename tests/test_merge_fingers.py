"""Known-answer tests for layout/merge_fingers.py, the merge of an extraction's parallel fingers."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "layout", "merge_fingers.py")
A = "ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u"


def devices(text):
    return [l.split() for l in text.splitlines() if l.startswith("X")]


def m_of(words):
    return float(dict(w.split("=") for w in words if "=" in w).get("m", 1))


def test_identical_parallel_fingers_merge():
    net = ".subckt c VDD VSS\n" + "".join(f"X{i} VDD cg VSS VSS sg13_hv_nmos {A}\n" for i in range(5)) + ".ends c\n"
    out, before, after = merge_fingers.merge(net)
    devs = devices(out)
    assert (before, after) == (5, 1)
    assert len(devs) == 1 and m_of(devs[0]) == 5
    assert devs[0][1:6] == ["VDD", "cg", "VSS", "VSS", "sg13_hv_nmos"]


def test_swapped_drain_and_source_merge_with_their_areas():
    net = (".subckt c VDD VSS\n"
           "X0 VDD cg VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u\n"
           "X1 VSS cg VDD VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u\n"
           "X2 VSS cg VDD VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u\n"
           ".ends c\n")
    out, before, after = merge_fingers.merge(net)
    devs = devices(out)
    # X0 and X1 are the same device (3.4p on VDD); X2 has its 3.4p junction on VSS: a device of its own
    assert (before, after) == (3, 2)
    by_m = sorted(devs, key=m_of)
    assert m_of(by_m[0]) == 1 and m_of(by_m[1]) == 2
    big = by_m[1]
    pins = dict(zip(("d", "g", "s", "b"), big[1:5]))
    par = dict(w.split("=") for w in big[6:])
    # the 3.4p junction stays on the VDD side after the turn
    assert par["ad" if pins["d"] == "VDD" else "as"] == "3.4p"
    assert par["pd" if pins["d"] == "VDD" else "ps"] == "20.68u"


def test_a_device_with_a_zero_area_is_not_turned_round():
    """The kit's MOS subcircuits compute both junction areas when as = 0, so such a device is not the
    same with its drain and source exchanged: only as written does it merge."""
    net = (".subckt c VDD VSS\n"
           "X0 mv VSS mv VSS sg13_hv_pmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.4u\n"
           "X1 mv VSS mv VSS sg13_hv_pmos ad=0 pd=0 as=0.95p ps=5.38u w=5u l=0.4u\n"
           "X2 mv VSS mv VSS sg13_hv_pmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.4u\n"
           ".ends c\n")
    out, before, after = merge_fingers.merge(net)
    assert (before, after) == (3, 2)
    lines = [l for l in out.splitlines() if l.startswith("X")]
    assert "X0 mv VSS mv VSS sg13_hv_pmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.4u m=2" in lines
    assert "X1 mv VSS mv VSS sg13_hv_pmos ad=0 pd=0 as=0.95p ps=5.38u w=5u l=0.4u" in lines


def test_different_sizes_or_nets_do_not_merge():
    net = (".subckt c VDD VSS\n"
           f"X0 VDD cg VSS VSS sg13_hv_nmos {A}\n"
           "X1 VDD cg VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u\n"
           f"X2 VDD rc VSS VSS sg13_hv_nmos {A}\n"
           f"X3 VDD cg VSS VSS sg13_hv_pmos {A}\n"
           f"X4 VDD cg VSS VDD sg13_hv_nmos {A}\n"
           "X5 VDD cg VSS VSS sg13_hv_nmos ad=2.0p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u\n"
           ".ends c\n")
    out, before, after = merge_fingers.merge(net)
    assert (before, after) == (6, 6)
    assert all(m_of(d) == 1 for d in devices(out))


def test_every_capacitor_and_other_line_kept():
    caps = "".join(f"Cw{i} VDD n{i} {i + 1}e-15\n" for i in range(7))
    net = (".subckt c VDD VSS\n" + caps + "Rfloat0 nx 0 1e15\n"
           f"X0 VDD cg VSS VSS sg13_hv_nmos {A}\nX1 VDD cg VSS VSS sg13_hv_nmos {A}\n"
           "X2 ns VSS VSS rppd l=4.6u w=30u b=0\n.ends c\n")
    out, _, _ = merge_fingers.merge(net)
    for line in (caps + "Rfloat0 nx 0 1e15\n").splitlines():
        assert line in out.splitlines()
    assert "X2 ns VSS VSS rppd l=4.6u w=30u b=0" in out.splitlines()


def test_existing_m_adds_up_and_continuations_join():
    net = (".subckt c VDD VSS\n"
           f"X0 VDD cg VSS VSS sg13_hv_nmos {A} m=3\n"
           "X1 VDD cg VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u\n+ as=1.9p ps=10.38u w=10u l=0.45u\n"
           ".ends c\n")
    out, before, after = merge_fingers.merge(net)
    assert (before, after) == (2, 1) and m_of(devices(out)[0]) == 4


def test_merged_netlist_of_the_clamp_keeps_its_width(tmp_path):
    """The clamp's 960 + 40 fingers of 10 um: the merged netlist holds the same total width."""
    lines = [".subckt rail_clamp VDD VSS"]
    for i in range(480):
        lines.append(f"X{2 * i} VDD cg VSS VSS sg13_hv_nmos {A}")
        lines.append(f"X{2 * i + 1} VSS cg VDD VSS sg13_hv_nmos {A}")
    for i in range(20):
        lines.append(f"Xe{i} VSS cg VDD VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u")
        lines.append(f"Xf{i} VDD cg VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u")
    lines.append(".ends rail_clamp")
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text("\n".join(lines) + "\n")
    run = subprocess.run([sys.executable, SCRIPT, str(src), str(dst)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    devs = devices(dst.read_text())
    assert sum(m_of(d) for d in devs) == 1000
    assert sorted(m_of(d) for d in devs) == [40, 960]
    assert dst.read_text().startswith("* generated by layout/merge_fingers.py")


@pytest.mark.parametrize("text, why", [
    ("X0 VDD cg VSS VSS sg13_hv_nmos w=10u\n", "no .subckt"),
    (".subckt c A B\nX0 VDD cg VSS sg13_hv_nmos w=10u\n.ends\n", "four pins"),
    (".subckt c A B\nX0 VDD cg VSS VSS sg13_hv_nmos w=10u l\n.ends\n", "cannot read the parameter"),
    ("+ w=1u\n.subckt c A B\n.ends\n", "continuation"),
])
def test_garbled_netlist_fails(tmp_path, text, why):
    with pytest.raises(merge_fingers.NetlistError, match=why):
        merge_fingers.merge(text)
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(text)
    run = subprocess.run([sys.executable, SCRIPT, str(src), str(dst)], capture_output=True, text=True)
    assert run.returncode == 2 and why in run.stderr and not dst.exists()


def test_missing_file_and_no_devices_fail(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "o")],
                         capture_output=True, text=True)
    assert run.returncode == 2
    src = tmp_path / "empty.spice"
    src.write_text(".subckt c A B\nC0 A B 1f\n.ends c\n")
    run = subprocess.run([sys.executable, SCRIPT, str(src), str(tmp_path / "o")], capture_output=True, text=True)
    assert run.returncode == 2 and "no device" in run.stderr


# --schematic: each device of the schematic gets its own fingers merged into one line, nothing else.
PAIR_SCH = """* a pair and its loads, as ip/cml_buffer.sp writes them
.subckt buf INP INN OUTP OUTN TAIL VDD VSS
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=36u l=0.20u ng=4
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=36u l=0.20u ng=4
XRL1 VDD OUTN VSS rppd w=3u l=6.2u
XRL2 VDD OUTP VSS rppd w=3u l=6.2u
.ends buf
"""
F = "w=9u l=0.2u"
DS = f"ad=1.71p pd=9.38u as=3.06p ps=18.68u {F}"   # drain on the output, source on TAIL
SD = f"ad=3.06p pd=18.68u as=1.71p ps=9.38u {F}"   # the same finger written the other way round


def pair_extraction(extra=""):
    """Magic's way: each side's four fingers, two written drain first and two source first, the two
    sides' fingers alike in size and junction areas, two dummies on VSS, the loads with their ends
    turned, and wiring capacitors."""
    return (".subckt buf INP INN OUTP OUTN TAIL VDD VSS\n"
            f"X0 OUTN INP TAIL VSS sg13_lv_nmos {DS}\n"
            f"X1 VSS VSS VSS VSS sg13_lv_nmos ad=1.71p pd=9.38u as=0 ps=0 {F}\n"
            f"X2 TAIL INN OUTP VSS sg13_lv_nmos {SD}\n"
            f"X3 TAIL INP OUTN VSS sg13_lv_nmos {SD}\n"
            f"X4 OUTP INN TAIL VSS sg13_lv_nmos {DS}\n"
            f"X5 OUTN INP TAIL VSS sg13_lv_nmos {DS}\n"
            f"X6 TAIL INN OUTP VSS sg13_lv_nmos {SD}\n"
            f"X7 TAIL INP OUTN VSS sg13_lv_nmos {SD}\n"
            f"X8 OUTP INN TAIL VSS sg13_lv_nmos {DS}\n"
            f"X9 VSS VSS VSS VSS sg13_lv_nmos ad=1.71p pd=9.38u as=0 ps=0 {F}\n"
            "X10 OUTP VDD VSS rppd l=6.2u w=3u b=0\n"
            "X11 OUTN VDD VSS rppd l=6.2u w=3u b=0\n"
            "C0 OUTP VSS 3.1f\nC1 OUTN VSS 3.2f\nC2 TAIL VSS 9.9f\n" + extra +
            ".ends buf\n")


def mos_lines(text):
    return [d for d in devices(text) if d[5] == "sg13_lv_nmos"]


def test_schematic_mode_merges_each_pair_device_into_one_line():
    out, before, after = merge_fingers.merge(pair_extraction(), PAIR_SCH)
    assert (before, after) == (12, 6)
    sides = {frozenset((d[1], d[3])) | {d[2]}: m_of(d) for d in mos_lines(out) if d[2] != "VSS"}
    assert sides == {frozenset(("OUTN", "TAIL", "INP")): 4, frozenset(("OUTP", "TAIL", "INN")): 4}


def test_two_different_devices_are_never_merged():
    """The two sides' fingers are alike in every size and area: still one line a side, never m = 8,
    and each line's nets are its own side's (gate INP with drain OUTN, gate INN with drain OUTP)."""
    out, _, _ = merge_fingers.merge(pair_extraction(), PAIR_SCH)
    pair = [d for d in mos_lines(out) if d[2] != "VSS"]
    assert len(pair) == 2 and all(m_of(d) == 4 for d in pair)
    for d in pair:
        out_net = {"INP": "OUTN", "INN": "OUTP"}[d[2]]
        assert {d[1], d[3]} == {out_net, "TAIL"}
    # the default merge does not join them either: their drains differ
    out, _, _ = merge_fingers.merge(pair_extraction())
    assert sorted(m_of(d) for d in mos_lines(out) if d[2] != "VSS") == [4, 4]


def test_schematic_mode_keeps_the_dummies_and_every_other_line():
    text = pair_extraction()
    out, _, _ = merge_fingers.merge(text, PAIR_SCH)
    dummies = [d for d in mos_lines(out) if d[2] == "VSS"]
    assert len(dummies) == 2 and all(m_of(d) == 1 for d in dummies)  # the default mode would join them
    for line in ("C0 OUTP VSS 3.1f", "C1 OUTN VSS 3.2f", "C2 TAIL VSS 9.9f",
                 "X10 OUTP VDD VSS rppd l=6.2u w=3u b=0", "X11 OUTN VDD VSS rppd l=6.2u w=3u b=0"):
        assert line in out.splitlines()


MIRROR_SCH = """* a mirror with an inner net, as ip/tail_mirror.sp writes it
.subckt mir IREF TAIL VSS
XRS IREF NREF VSS rppd w=1u l=19u
XMR NREF IREF VSS VSS sg13_hv_nmos w=16u l=2u ng=2
XMT TAIL IREF VSS VSS sg13_hv_nmos w=16u l=2u ng=2 m=2
.ends mir
"""
H = "ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=2u"


def test_schematic_mode_matches_nets_in_any_case():
    """Magic writes a cell's inner nets in lower case (NREF as nref): the same net to SPICE."""
    text = (".subckt mir IREF TAIL VSS\n"
            f"X0 VSS IREF nref VSS sg13_hv_nmos {H}\nX1 nref IREF VSS VSS sg13_hv_nmos {H}\n"
            + "".join(f"X{k} TAIL IREF VSS VSS sg13_hv_nmos {H}\n" for k in range(2, 6))
            + "X6 VSS VSS VSS VSS sg13_hv_nmos ad=1.52p pd=8.38u as=0 ps=0 w=8u l=2u\n"
            "X7 IREF nref VSS rppd l=19u w=1u b=0\nC0 nref VSS 2f\n.ends mir\n")
    out, before, after = merge_fingers.merge(text, MIRROR_SCH)
    assert (before, after) == (8, 4)
    assert sorted(m_of(d) for d in devices(out) if d[5] == "sg13_hv_nmos") == [1, 2, 4]
    assert "X7 IREF nref VSS rppd l=19u w=1u b=0" in out.splitlines() and "C0 nref VSS 2f" in out.splitlines()


def test_schematic_devices_on_the_same_nets_stop_the_script():
    sch = PAIR_SCH.replace("XM2 OUTP INN TAIL VSS", "XM2 TAIL INP OUTN VSS")
    with pytest.raises(merge_fingers.NetlistError, match="share their model and nets"):
        merge_fingers.merge(pair_extraction(), sch)


def test_fingers_of_one_device_that_differ_stop_the_script():
    """An outer finger with a larger source: the device would stay two instances, two draws."""
    odd = "X12 OUTN INP TAIL VSS sg13_lv_nmos ad=1.71p pd=9.38u as=4.2p ps=20.1u w=9u l=0.2u\n"
    sch = PAIR_SCH.replace("XM1 OUTN INP TAIL VSS sg13_lv_nmos w=36u", "XM1 OUTN INP TAIL VSS sg13_lv_nmos w=45u")
    with pytest.raises(merge_fingers.NetlistError, match="XM1 fall in 2 groups"):
        merge_fingers.merge(pair_extraction(odd), sch)


def test_fingers_that_do_not_add_up_to_the_width_stop_the_script():
    sch = PAIR_SCH.replace("XM2 OUTP INN TAIL VSS sg13_lv_nmos w=36u", "XM2 OUTP INN TAIL VSS sg13_lv_nmos w=45u")
    with pytest.raises(merge_fingers.NetlistError, match="XM2 add up to 36 um, not its 45 um"):
        merge_fingers.merge(pair_extraction(), sch)


def test_a_schematic_device_with_no_finger_stops_the_script():
    sch = PAIR_SCH.replace(".ends buf", "XM3 OUTP INN VDD VSS sg13_lv_nmos w=9u l=0.2u\n.ends buf")
    with pytest.raises(merge_fingers.NetlistError, match="no finger of XM3"):
        merge_fingers.merge(pair_extraction(), sch)


def test_schematic_option_on_the_command_line(tmp_path):
    src, sch, dst = tmp_path / "in.spice", tmp_path / "buf.sp", tmp_path / "out.spice"
    src.write_text(pair_extraction())
    sch.write_text(PAIR_SCH)
    run = subprocess.run([sys.executable, SCRIPT, "--schematic", str(sch), str(src), str(dst)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "12 devices into 6" in run.stdout
    assert sorted(m_of(d) for d in mos_lines(dst.read_text())) == [1, 1, 4, 4]
    sch.write_text(PAIR_SCH.replace("XM2 OUTP INN TAIL VSS", "XM2 OUTN INP TAIL VSS"))
    run = subprocess.run([sys.executable, SCRIPT, "--schematic", str(sch), str(src), str(tmp_path / "o")],
                         capture_output=True, text=True)
    assert run.returncode == 2 and "share their model and nets" in run.stderr and not (tmp_path / "o").exists()
