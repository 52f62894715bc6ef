# Layout: the six drawn cells

esd_ladder_core (one a leg; the N leg is its mirror at the level above), rail_clamp, rx_term, cml_buffer,
tail_mirror and decap are drawn by layout/draw.py (`make layout`, klayout.db with the kit's PCells, one at a
time; the last four by layout/rx_term.py, layout/cml_buffer.py, layout/tail_mirror.py and layout/decap.py,
which draw.py calls) into build/layout/CELL.gds, which is never committed: CI draws them before sign-off. The scripts
read the sizes from models/ladder_values.sp and the cells' netlists (ip/CELL.sp), so a re-size redraws;
they raise an error (and `make layout` fails) when a size breaks one of the current ratings below, or
when the two sides of a matched block disagree in the netlist. No general router: each cell's wiring is
drawn by its script.

Each cell has a configuration of kind analog (signoff/CELL.toml): DRC in the kit's decks, LVS against its
netlist, the capacitance-only extraction, one row on the block alone and the latch-up distance below. The
models configuration (signoff/genpadrx.toml) takes all six layouts, so every bench of the IP simulates
their extraction: the ladder core, the clamp and the decoupling block with each group of identical parallel fingers merged
(below), the buffer and the tail mirror with each device's own fingers merged into one instance, the
termination as Magic writes it.

| cell | size (make layout) | budget (architecture, Budgets) | row on the block alone |
|---|---|---|---|
| esd_ladder_core | 65.2 x 70.5 um = 4600 um2 | 80 x 80 um a leg | core_leak: one core's leakage at 1.32 V, 105 C |
| rail_clamp | 222.0 x 131.0 um = 29082 um2 | 0.03 mm2 | ramp_current: the clamp's peak current in a 1 us ramp |
| rx_term | 45.5 x 36.1 um = 1642 um2 | none given | rterm_dc: one side's DC resistance at trim code 100 |
| cml_buffer | 23.3 x 13.1 um = 305 um2 | none given | buffer_alone_gain: the buffer's gain on an ideal 1.5 mA tail |
| tail_mirror | 89.1 x 44.4 um = 3957 um2 | none given | mirror_out: the output current at IREF 100 uA, TAIL at 0.26 V |
| decap | 304.1 x 315.8 um = 96035 um2 | 0.12 mm2 (architecture, Beyond the specification) | decap_c: its capacitance at the corner's supply, 10 MHz |

Each cell is rendered by KLayout with the kit's layer properties in doc/layout_CELL.png (`make plots`).

The three line segments of each leg are inductors outside the drawn core (models/line_segment.sp in the
benches of signoff/genpadrx.toml), drawn as the kit's inductor2 in the hard macro (layout/genpadrx.py), which
places the six cells with the pads and the supply straps; doc/floorplan.md describes the macro and its straps,
whose resistance is the bus model (models/bus.sp). Two changes to the cells came from the macro: the rail
clamp's thick-oxide box is cut around its resistor XRS, since the kit's KLayout LVS deck, which signoff runs
on a cell holding inductor2, takes no poly resistor under ThickGateOx (the clamp's own DRC and LVS pass as
before); and no cell is changed for the pads' or the straps' sake.

## esd_ladder_core

- Four columns, one a section, in signal order (T1, the pad side, on the left); in each, the PMOS diode
  (gate-tied sg13_hv_pmos) in the VDD n-well above, the NMOS diode (gate-grounded sg13_hv_nmos) below,
  each device one slot of fingers of at most 20 um ringed by its ties (p+ for the NMOS, n+ for the PMOS),
  the two kinds' rings 3 um apart. A fifth column holds the secondary dual diode; a sixth, beside T4, RX and
  GATE, the two diode strings (each diode in its own n-well) and Rs.
- Each tap Tk runs on TopMetal1 over its column, every drain stripe straight up to it by its own via stack
  (no Metal2 to Metal5 over the sources: the taps' wiring capacitance loads the line). The VDD and VSS rails
  are TopMetal2 bars at the top and bottom edges, on a solid stack over each ring's outer side.
- Wiring on the taps from the extraction (`signoff extract signoff/esd_ladder_core.toml esd_ladder_core`,
  each net's capacitors summed), with the ladder weighted to the pad (design review E1, 69.3 % of the
  edge in section 1): T1 131.4, T2 30.9, T3 33.9, T4 36.2 fF, RX 0.8, GATE 3.6 fF. The sizing tool takes
  them (doc/characterisation.md); T1's grows with its devices (the Metal1 drain-to-source coupling inside
  the kit's devices, about 0.1 fF per um of edge).

## rail_clamp

- The 10 mm device as 20 nmosHV PCells of 500 um in 50 fingers of 10 um (5 columns by 4 rows; LVS reads them
  as one device), a ptap1 row under every device row and over the last, so every N+ point lies within 20 um
  of a tie; the gates of each row on a poly strap into a Metal2 CG spine; sources and drains on Metal2 bands
  joined by a Metal3 (VSS) and Metal4 (VDD) comb to the straps.
- Above the array, one row with the trigger's NMOS and the inverter's source resistor, a channel with one
  Metal2 track a trigger net, and the PMOS in one n-well ringed by n+ ties on VDD. The long rppd resistors
  are straight bars under the straps.
- The MIMs (the kick as two of 70.7 x 70.7 um, within the kit's MIM.g of 5625 um2 a MIM; the RC's, and the
  edge trigger's two small ones) sit over the array and the trigger, top plate first.
- VDD and VSS straps on TopMetal2 along the cell's long sides, stacked down to the comb.

## rx_term

- The two sides are one drawn half placed twice, as itself and as its mirror image about the VCM spine
  (a Metal2 strap over an n+ tie in the switches' n-well), so INP and INN see the same devices, wiring
  and resistor surroundings. Each trim leg is a row of its own: the switch (sg13_lv_pmos, fingers along
  x) next to the spine, then the leg's rppd along x, its outer head on the pad strap (Metal2, 3 um) up
  the cell's outer edge. The fixed leg's heads carry a Via1 every 0.41 um.
- Below the rows, the three hv inverters that drive the switch gates (one a bit), each output on a
  Metal4 riser over the spine to its bit's Metal3 gate line, which reaches both sides' switches: the
  risers are the only part not mirrored. A p+ tie ring on VSS around the cell.
- Pad straps on Metal2 and not Metal5: a Metal5 strap with via stacks up each head put 8.0 fF on a pad
  against 6.1 fF (`signoff extract signoff/rx_term.toml rx_term`, the capacitors on INP summed).

## cml_buffer

- The pair as equal two-finger units, one active each, in a row A B B A (a common centroid a side),
  with one dummy unit at each end (on VSS; LVS drops them). INP's gate line runs above the row and
  INN's below, the same length, each unit on it by the same short stack.
- Over the fingers: TAIL (Metal2), OUTP, OUTN (Metal3), TAIL (Metal2); the two output lines equal in
  length and symmetric about the fingers' middle, each with the other as its one Metal3 neighbour,
  straight on into their loads. The two rppd loads lie side by side right of the pair at equal
  distances from its middle, their outer heads on a Metal2 VDD strap. A p+ tie ring on VSS.
- The extraction that the benches simulate has each pair device's and each load's own fingers merged
  into one instance (m = count; `merge_fingers.py --schematic`, never two devices), so that the offset
  row draws each device's mismatch once, as the kit draws one device (design review E5).

## tail_mirror

- The 1:15 hv NMOS mirror as four rows of one diffusion each: two dummy fingers at each end, the
  reference's two fingers a row at the row's centre, and the outputs either side, 14 and 16 in
  alternate rows, so that the reference's centroid falls on the outputs' in x and y (draw.py prints
  the offsets: 0.00 um both). Rows in mirrored pairs share a gate channel; p+ tie strips between the
  pairs hold every N+ point within a finger's width and 1.2 um of a tie.
- TAIL on Metal2 bands over each row, Metal3 straps over the two halves (slitted below 20 um) and a
  Metal3 bar at the cell's foot: least DC rating 9.6 mA against the 4.5 mA of three times 1.5 mA.
- The level-shift rppd (XRS) above the array, between the reference's drain line and the IREF column.

## decap

- The decoupling block of design review E1: an array of identical tiles, 5 columns by 20 rows (ip/decap.sp's
  .params, which the script reads, so a re-size redraws). A tile is one row of 32 nmosHV fingers of 10 x
  1.5 um sharing their n+ stripes (gate on VDD; sources, drains and bulk on VSS: the NMOS in inversion),
  a ptap1 strip under them (VSS, the sources' return and the latch-up tie), the gates' poly bar above under
  a Metal1 to Metal4 VDD strip, and one cmim of 59.56 x 10.53 um over the tile (MIM.b and MIM.c kept from
  the strips; the script checks both against the netlist's MIM).
- The MIMs' bottom plates form one Metal5 VSS plane; one TopMetal1 VDD sheet covers the array and takes
  each tile's VDD strip by TopVia1 (about 4600 cuts). A VSS strap below the array and a VDD strap above,
  12 um of TopMetal1 and TopMetal2 each across the cell, carry the ports on TopMetal2: 3.72 A at the pulse
  rule each (against 3.2 A of CDM at TC 250 and 1.33 A of HBM; `make layout` prints them).
- What the extraction leaves out: the sheets' resistance (capacitance only). Estimated from Magic's sheet
  figures, the TopMetal1 sheet about 7 mohm and the Metal5 plane, fed from one edge and holed at the VDD
  connections, 40 to 50 mohm: the plane, not the devices (6 mohm extracted at 1 GHz), sets the block's
  series resistance as drawn, and its 0.2 V at 3.2 A is what the CDM rows' margin was sized to hold
  (*Design failures*, section "Field-induced CDM", attempts 6 and 7).
- Magic writes 3795 devices (one a finger); merged, 4 lines, the same capacitance and series resistance at
  tt to the printed digit.

## The strap rule

The kit gives only DC electromigration limits (SG13G2 Process Specification, Maximum Current Densities:
Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um, Cont 0.3 mA, Via1 to
Via4 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA a cut) and no pulse rating. For the HBM pulse (1.33 A peak,
150 ns decay) both cells take ten times the DC figures, the project's assumption and not the kit's. The draw
prints each rating and stops below 1.33 A (or below a slot's share of it):

| cell | path | rating at the pulse rule (make layout) |
|---|---|---|
| esd_ladder_core | T1 (14.2 um of TopMetal1, its Via1..4 and TopVia1 cuts, a polarity) | 1.38 A |
| esd_ladder_core | T4 / T3 / T2, each against its section's share (width over section 1's) | 0.96 / 0.59 / 1.01 A for 0.93 / 0.57 / 0.97 A |
| esd_ladder_core | VDD and VSS rails (TopMetal2 and the stack over the rings) | 5.38 A each |
| esd_ladder_core | each tie ring's stack, column 4 (least) | 1.00 A for its 0.93 A share |
| esd_ladder_core | each tie ring's contacts under the stack, column 4 (least) | 1.54 A for its 0.93 A share |
| rail_clamp | VDD and VSS straps | 9.15 A each |
| rail_clamp | comb: 35 VDD Metal4 stripes of 2 um (least) / 36 VSS Metal3 stripes | 1.40 / 1.44 A |
| rail_clamp | array Metal1 stripes, Via1, contacts | 3.27, 18.0, 42.0 A |

Not rated: in the core, the ties on each ring's other three sides reach the rail over 0.6 um of Metal1 (they
lie in parallel with the rated outer side, which alone is rated for the slot's whole share; what they carry
is not modelled); the contacts are assumed to share the current evenly.

## Latch-up distance (design review C7)

The kit's LU.b, as signoff runs it, keeps only N+ active in p-well that does not interact with the substrate
ties grown by 20 um, so an N+ area that touches the halo anywhere passes, however far its other end lies.
layout/lu_distance.py measures the farthest point of N+ active outside an n-well from the nearest substrate
tie, with the kit's own layer derivations (its docstring names them), and prints lu_max_um; its tests
(tests/test_lu_distance.py) draw their own layouts with known answers. Each analog configuration runs it as
a command bench with the row lu_distance <= 20 um: esd_ladder_core 11.16 um, rail_clamp 11.61 um, rx_term
2.50 um, cml_buffer 5.86 um, tail_mirror 9.20 um, decap 10.8 um (signoff run of each configuration in the
clean-clone CI of tree a3e402c, SIGNOFF PASS). The row 'lu_b_halo' of signoff/pending keeps the kit's rule open as a tool item.

## Wide-line spacing

The wide-line spacing rules (M1.e, M1.f, M2.e to M5.f, TM2.bR) run in the kit's main deck as signoff calls it
(the back-end part, recommended rules on): the log of `signoff run signoff/esd_ladder_core.toml` lists each
of them as executed. Each, as the deck's back-end rule files are written, checks the layer against its own
wide part (the layer sized down and up by half the rule's width) with a two-layer separation check, which
does not report a space inside one merged shape: a slit between two stripes that meet at an end, or a
notch (for TM2.bR also run here, with the kit's run_drc.py, on a drawing with such slits).

The macro's TopMetal2 straps are such shapes: stripes at most 28 um wide, 3 um apart, that meet at their
ends. TM2.bR asks 5 um of space beside a TopMetal2 line wider than 5 um over a parallel run of more than
50 um, so layout/genpadrx.py closes each slit with a 3 um bridge at least every 45 um where the slit lies
open, and starts the decoupling block's TopMetal2 fingers 5 um above its VSS strap. The project measures
TopMetal2 on the drawn macro itself: layout/wide_space.py takes every space under 5 um along a line wider
than 5 um outside the inductors' IND areas, slits and notches included, and prints the longest run
(tests/test_wide_space.py draws its own cases with known answers). signoff/genpadrx_macro.toml runs it as a
command bench with the row tm2_wide_run <= 50 um: 43.00 um as drawn, and 212 um with its planted fault
tm2_slit_unbridged (the VSS strap's slit left open), which fails the row (`signoff run
signoff/genpadrx_macro.toml` in the clean-clone CI of tree ec65480). The other layers' wide-line rules are
not measured by the project; the row 'wide_space_merged' of signoff/pending keeps the kit's rules open as a
tool item.

## What the extraction does not hold

- Resistance: the extraction is capacitance only (the specification's), so the straps' resistance inside
  the cells is not simulated; between the cells it is the bus model.
- Each rppd body is a node of its own in Magic's extraction (its capacitance to the ends and the substrate),
  which signoff ties to ground by 1e15 ohm. With it the operating point of the sparam bench at ss_0c needs
  ngspice's transient fallback (signoff prints a note; with the body's capacitors taken off, or a tie of
  1e12 ohm, it converges: scratch copies of the run), and so do prbs and power at ss_0c, for a second
  reason in the extracted junction sizes not yet pinned down (doc/failures.md). The clamp gate stays
  below 0.08 mV there (the clamp_quiet rows, limit 50 mV), so the clamp has not fired.
