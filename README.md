# genpadrx

genpadrx is the receive pad front end of a 10 Gb/s chip-to-chip link on IHP SG13G2 (1.2 V, 1.08 to
1.32 V, 0 to 105 C). Per leg, a four-node distributed ESD ladder is also a 50 ohm artificial line;
an RC rail clamp, 315 pF of local decoupling, a trimmed 100 ohm termination with its centre tap on the
0.8 V common mode, and a resistor-loaded CML buffer complete it. The ladder protects the buffer's
thin-oxide input to 2 kV HBM and to field-induced CDM at TC 250 while it holds the differential return
loss at or below -10 dB to 8 GHz. It is hand-written SPICE at
transistor level on sg13_lv and sg13_hv devices, rppd and cap_cmim; all six blocks (the ladder core, the
rail clamp, the decoupling block, the termination, the buffer and its tail mirror) are drawn by klayout.db scripts
(layout/draw.py and the scripts it calls), each DRC clean and LVS matched in its own configuration, and
every bench simulates their capacitance-only extraction. The hard macro genpadrx (layout/genpadrx.py) places
them with the kit's four bond pads, its six line-segment inductors and the supply straps: DRC clean, LVS
matched with the inductors as devices, its LEF abstract by Magic; its return loss at the drawn pads and the
buffer's eye at its output pins are not met (Layout, the hard macro).

## Block diagram (one leg; the N leg is the same cell)

```
        pad      T1        T2        T3        T4    RX (line end)
PAD_P ---+--Ron--+         +         +         +      |
         |  Ron--o--[L1]---o--[L2]---o--[L3]---o------+--- rx_term: 50 ohm to VCM, 3 trim bits
       Cpad  D1  |   D2    |   D3    |   D4    |      |
    (fixture)    (dual diodes, esd_ladder_core)       +--Rs--+ GATE --> cml_buffer --> OUT_P/OUT_N
                                                        Ds + two strings (secondary, in the core)
Ron, and each junction's high-current law: models outside the drawn core (models/).
[L] line_segment: L with R = 2 pi 8 GHz L / 10 (Q = 10 at 8 GHz), outside the drawn core.
rail_clamp: VDD -- R --+-- C -- VSS, hv inverter (40 ohm in its NMOS source), gate kick, edge trigger,
rail-level hold, 10 mm hv NMOS VDD->VSS.
tail_mirror (hv): IREF 100 uA -> 1:15 -> TAIL (1.5 mA).
decap: sg13_hv NMOS capacitance in inversion under a MIM a tile, 5 x 20 tiles, 315 pF, on the clamp's node.
bus: the VDD and VSS straps of the drawn macro, pads to cores, clamp and decap (models/bus.sp, doc/floorplan.md).
```

| cell (file) | ports |
|---|---|
| genpadrx (ip/genpadrx.sp, the top, .included by the decks) | PAD_P PAD_N OUT_P OUT_N VCM IREF TRIM2 TRIM1 TRIM0 VDD VSS |
| genpadrx, the hard macro (ip/genpadrx_macro.sp as drawn by layout/genpadrx.py): **844.5 x 703.8 um = 0.594 mm2** | the same |
| esd_ladder (ip/esd_ladder.sp, the level above the core) | PAD RX GATE VDD VSS |
| esd_ladder_core (ip/esd_ladder_core.sp, leaf) | T1 T2 T3 T4 RX GATE GN GP GS GV VDD VSS |
| rail_clamp (ip/rail_clamp.sp, leaf) | VDD VSS |
| rx_term (ip/rx_term.sp, leaf) | INP INN VCM TRIM2 TRIM1 TRIM0 VDD VSS |
| cml_buffer (ip/cml_buffer.sp, leaf) | INP INN OUTP OUTN TAIL VDD VSS |
| tail_mirror (ip/tail_mirror.sp, leaf) | IREF TAIL VSS |
| decap (ip/decap.sp, leaf) | VDD VSS |
| line_segment, diode_ron, esd_dn / esd_dp, pad, tap_wire, bus, inductor2 (models/) | models outside the drawn cells (inductor2: the kit's inductor on paper, for the macro) |

The core has four ports beyond the plan's (GN, GP, GS, GV): the secondary stage's diodes get their own
on-resistance and high-current models, as the primaries do (design review, S1). GV is a second
two-diode string, GATE to VSS, that holds the pair's gate to its bulk in zap 1. The VDD-to-GATE string's
second diode has GATE as its n-well, whose junction to the substrate the level above the core carries as
a model of the kit's junction data (models/gate_well.sp, about 20 fF at the common mode; design review D5).

## Results

From `signoff run signoff/genpadrx.toml` in the clean-clone CI of tree e8baa4d (`.ci/run`; Sign-off time
below; kind models; five corners: tt, ss_0c, ss_105c, ff_105c and the project's cross corner
ss_105c_bcs): **SIGNOFF PASS**. Every row of the specification is met and both planted faults are
caught; every binding row of the project is met, cdm_vox and cdm_vrev among them since the ladder was
weighted to the pad and the decoupling block came (design review E1). Stretch rows gate nothing; the
nine that miss are each on the pending list with its best figure. Tag **extracted**: every bench simulates the
capacitance-only extraction of all six drawn blocks (the ladder core, the rail clamp and the decoupling
block with each group of identical parallel fingers merged, m = count; the buffer and the tail mirror
with each device's own fingers merged into one instance; the termination as Magic writes it), as the
specification binds the rows. Tag **model**: the real-number model. Worst is the worst over the corners
(and zaps or conditions).

| row | limit | worst (where) | tt | state |
|---|---|---|---|---|
| return loss, 0.1 to 8 GHz | >= 10 dB | 12.02 dB (ss_105c) | 12.92 dB | met, extracted |
| return loss to 12 GHz (stretch) | >= 10 dB | 4.27 dB (ss_105c_bcs) | 4.63 dB | missed, given up for CDM (design review E1), pending |
| eye height, PRBS7 10 Gb/s, 100 mV pp at the pads | >= 150 mV | 191.4 mV (ss_105c_bcs) | 240.8 mV | met, extracted |
| eye height held to 180 mV (project, stretch, design review D4) | >= 180 mV | 191.4 mV (ss_105c_bcs) | 240.8 mV | met, extracted |
| eye width | >= 0.6 UI | 0.966 UI (ss_0c) | 0.975 UI | met, extracted |
| HBM peak Vgs, four zaps | <= 3.0 V | 1.25 V (ss_0c, zap 1) | 1.20 V | met, extracted, on the ESD junction models |
| leakage, 1.32 V, 105 C (the clamp, the decoupling block and both ladders) | <= 2 uA | 0.321 uA (ff_105c) | 0.140 uA | met, extracted |
| clamp current in a 1 us ramp | <= 1 mA | 0.0884 mA (ss_0c) | 0.0718 mA | met, extracted |
| offset sigma, 30 fixed seeds, tt | <= 5 mV | 2.87 mV | | met, extracted (each pair and load device's fingers one instance, design review E5; 2.01 mV with one instance a finger) |
| power, tt | <= 6 mW | 1.88 mW | | met, extracted |
| model eye error, tt | <= 15 % | 0.46 % (model 241.9 mV, transistors 240.8 mV) | | met, model against extracted |
| model eye height, every corner (project; the model fault's row) | >= 150 mV | 191.7 mV (ss_105c_bcs) | 241.9 mV | met, model |
| HBM thin-oxide stress, every sg13_lv device (project) | <= 3.0 V | 2.64 V (ss_105c_bcs, zap 4) | 2.55 V | met, extracted |
| HBM reverse stress, ladder and clamp (project) | <= 5.0 V | 4.59 V (ss_105c_bcs, zap 4) | 4.27 V | met, extracted |
| powered zap, thin-oxide stress (project, design review C1) | <= 3.0 V | 2.78 V (ss_0c, zap 1) | 2.77 V | met, extracted |
| powered zap, reverse stress (project, C1) | <= 5.0 V | 4.93 V (ss_0c, zap 1) | 4.89 V | met, extracted (0.07 V of margin: *Design failures*, "CDM by design") |
| clamp release after a 10 ns power-up to 1.32 V (project) | <= 2 uA | 0.216 uA (ff_105c) | 0.0006 uA | met, extracted |
| the same with an overshoot to 1.45 V (project, C2) | <= 2 uA | 0.216 uA (ff_105c) | 0.0006 uA | met, extracted |
| highest supply that still lets go (project, C2, stretch) | >= 1.6 V | 1.641 V (ff_105c) | 1.894 V | met, extracted |
| hold loop: excursions beyond +-10 mV after a current step, with the decoupling block (project, C3) | <= 2 | 2 (1 nF) | 1 (10 pF), 2 (1 nF) | met, extracted |
| rail during a zap (project, stretch) | <= 2.5 V | 2.75 V (ss_105c_bcs, zap 1) | 2.38 V | missed, pending |
| pair bias, tail current, clamp gate quiet, buffer gain and bandwidth (project) | see signoff/genpadrx.toml | buffer gain 8.16 dB (ss_105c_bcs) against 6.02 | 10.35 dB | met, extracted |
| tail current with VCM at 0.75 V (project, design review E4) | 1350 to 1650 uA | 1354.1 uA (ss_0c) | 1440.3 uA | met, extracted |
| HBM into PAD_N and pad to pad, thin-oxide stress (project, zaps 5 to 12) | <= 3.0 V | 2.66 V (ss_105c_bcs, zap 9) | 2.55 V | met, extracted |
| HBM into PAD_N and pad to pad, reverse stress (project) | <= 5.0 V | 4.61 V (ss_105c_bcs, zap 8) | 4.29 V | met, extracted |
| HBM rating, twelve zaps (project, stretch) | >= 4 kV | 2.375 kV (ss_105c, ss_105c_bcs) | 2.75 kV | missed, pending |
| HBM with the junctions at half their current: thin-oxide / reverse (project, stretch) | <= 3.0 / 5.0 V | 3.32 V (ss_105c_bcs, zap 4) / 5.43 V (ss_105c_bcs, zap 8) | 3.13 / 5.09 V | missed, pending |
| CDM at TC 250, thin-oxide stress (project, design review D7, E1) | <= 3.0 V | 2.42 V (ss_0c, -250 V through PAD_N) | 2.40 V | met, extracted |
| CDM at TC 250, reverse stress (project) | <= 5.0 V | 4.93 V (ss_0c, -250 V through PAD_P) | 4.91 V | met, extracted (0.07 V of margin with the drawn macro's straps: Layout, the hard macro) |
| CDM at TC 500, thin-oxide / reverse (project, stretch) | <= 3.0 / 5.0 V | 3.35 V (ss_0c) / 8.54 V (ss_105c_bcs) | 3.27 / 8.47 V | missed, pending |
| CDM rating: the highest peak pin current that keeps both CDM rows (project, stretch, design review E2) | >= 6.4 A | 3.22 A at TC 250 V (3.2182 A at ss_0c to 3.2193 A, every corner the same TC) | 3.22 A | missed, pending |
| output noise, rms, 20 MHz to 20 GHz (project, design review E3) | <= 2.0 mV | 0.814 mV (ss_105c) | 0.769 mV | met, extracted |
| power-off: where VDD settles (project, stretch) | <= 0.43 V | 0.713 V (ff_105c, 1 Mohm) | 0.581 V | missed, pending |
| power-off: current from the partner's pads (project, binding since design review E3) | <= 1 mA | 0.496 mA (ff_105c, 1 kohm) | 0.405 mA | met, extracted |

The power-off bench still prints the thin-oxide and reverse stresses (0.83 V at most), which are no
rows since design review E3: its sources lie between 0.75 and 0.85 V.

Planted faults (the same run): the clamp's RC resistor ten times too long is caught by ramp_current
(665.5 mA at ff_105c); the buffer's loads halved is caught by model_eye_height (125.7 mV at
ss_105c_bcs). The rail_clamp configuration's layout fault (the clamp gate's via left out) is caught by
LVS in `signoff run signoff/rail_clamp.toml`.

Other figures, from the same run (all six blocks extracted): insertion loss at 8 GHz -1.61 to -2.24 dB
over the corners (sparam), -1.90 dB at tt; termination at 8 GHz 54.6, 48.6 and 44.8 ohm for codes 000, 100
and 111 at tt (sparam); buffer gain 10.35 dB and bandwidth 6.91 GHz at tt (buffer); tail 1470 uA at tt
(prbs), pair 735 uA a side (sparam). The highest supply that still lets go reads 1.64 (ff_105c) to 2.03 V
(ss_0c), and the clamp regulates the rail in the HBM tail near 2.09 (ff_105c) to 2.41 V (ss_105c_bcs)
(hbm, zap 1, vrail_late_v). The drawn cells' own rows are in Layout below.

What design review E1's redesign (the ladder 69.3 % at the pad node for 0.1 to 8 GHz, the decoupling
block, the clamp's inverter PMOS at 120 um) cost and bought, against the last clean-clone CI before it
(tree 2a766b9, the same benches): CDM at TC 250, vrev 9.20 to 4.74 V and vox 3.09 to 2.45 V (both now
met); the CDM rating 1.18 to 3.42 A; the return loss to 8 GHz 13.47 to 12.02 dB and to 12 GHz 11.24 to
4.27 dB (the stretch given up); the powered zap's reverse stress 4.69 to 4.95 V; the rail during a zap
2.34 to 2.71 V; the HBM thin-oxide stress 2.39 to 2.60 V; the HBM gate stress 1.66 to 1.26 V; the eye
189.4 to 191.4 mV at its worst corner (tree a3e402c). *Design failures*, section "CDM by design", has each cause.

What the drawn macro's straps cost (models/bus.sp from the drawing, against tree a3e402c's floorplan
figures, the same benches): CDM at TC 250, vrev 4.74 to 4.93 V and vox 2.45 to 2.42 V; the CDM rating
3.42 to 3.22 A; the HBM thin-oxide stress 2.60 to 2.64 V and the reverse stress 4.54 to 4.59 V; the
powered zap's reverse stress 4.95 to 4.93 V; the rail during a zap 2.71 to 2.75 V; the HBM rating 2.375 kV
at worst as before (2.875 to 2.75 kV at tt). The clamp and the decoupling block sit above the VDD strap,
so their VSS and the block's VDD reach the cores by longer straps (doc/floorplan.md, The straps'
resistance; *Design failures*, section "The macro's line").

![return loss at tt](doc/rl_tt.png) ![eye at tt](doc/eye_tt.png)

The two plots are drawn by doc/plots.py (`make plots`) for commit 566ea78, from the tt runs of a sign-off
run with all six blocks extracted and the drawn macro's straps in the bus model (the run's tree is not
recorded); the eye's title (240.8 mV, 0.975 UI) equals the table's tt figures at its digits.
The eye's "100 mV in" is 100 mV pp at the pads.

### How HBM is judged

The kit's MOS cards cannot carry HBM current through the ladder's drain junctions (JUNCAP2 turns
linear above about 2 mA and the card's RF body network adds about 4 kohm um): on those cards alone
the HBM rows fail (`make hbm-bare`, tt, all five blocks extracted: vgs_peak_v 2.72 to 3.37 V, vox_peak_v
up to 4.93 V, vrev_peak_v up to 9.51 V over the four zaps). The ladder's junctions are therefore given their high-current
forward law from the kit's ESD diode data, outside the drawn core (models/esd_junction.sp), with the
plan's on-resistance models (models/diode_ron.sp); doc/characterisation.md has both curves. The
HBM figures above hold as far as that data holds for the drawn MOS junctions.

## The real-number model

model/genpadrx_rnm.sv is a real-number SystemVerilog model of the front end, from each pad's 50 ohm
source (open-circuit voltage) to the buffer's outputs: per leg the pad and the gate held by the ladder
and the secondary stage (a level and a slope on either side of the common mode, from a DC sweep), the
source-to-gate transfer as a gain, a delay and poles (a real pole and a complex pair at tt), and the
buffer as a tanh limit at its tail current times its load followed by its own delay and pole. Its
parameters are never typed in: the command bench `model` (benches/model.py) runs the block decks
benches/model_front.sp and benches/model_buffer.sp at the corner on the sign-off netlists (all six
blocks extracted), fits them (genpadrx/polefit.py, genpadrx/holdfit.py), runs the model's self-checking
testbench (model/genpadrx_rnm_tb.sv) and the model on the prbs bench's PRBS7 in Icarus Verilog
(model/genpadrx_rnm_prbs.sv), and prints its eye; at tt it runs the prbs deck on the transistors too and
prints both eyes and their difference (`make model-corners` compares them at every corner). Icarus, not
Verilator: the model's real-valued ports and the testbenches' delays run as written, with no C++ build a
run; `.ci/run` installs Debian's iverilog, and the model runs in it (12.0) and in this machine's 13.0.
The datasheet (doc/datasheet.md) lists its equations and parameters.

## Layout

All six blocks are drawn by klayout.db scripts with the kit's PCells (`make layout`: layout/draw.py, which
draws the ladder core and the rail clamp and calls layout/rx_term.py, layout/cml_buffer.py,
layout/tail_mirror.py and layout/decap.py for the other four), their sizes read from models/ladder_values.sp and the cells'
netlists, into build/layout/, which is never committed. Each has a configuration of kind analog
(signoff/CELL.toml): DRC in the kit's decks, LVS, the capacitance-only extraction, a row on the block alone
and the project's own latch-up distance (layout/lu_distance.py). doc/layout.md describes each, its
matching, its straps' ratings and what the extraction leaves out; doc/layout_CELL.png shows each as
KLayout renders it with the kit's layer properties.

| cell | area (make layout) | budget | row on the block alone (signoff run of its configuration in the clean-clone CI of tree a3e402c, SIGNOFF PASS) |
|---|---|---|---|
| esd_ladder_core (one a leg) | 65.2 x 70.5 um = 4600 um2 | 80 x 80 um | core_leak 0.043 uA at ff_105c; lu_distance 11.16 um |
| rail_clamp | 222.0 x 131.0 um = 29082 um2 | 0.03 mm2 | ramp_current 0.075 mA at ss_105c; lu_distance 11.61 um |
| rx_term | 45.5 x 36.1 um = 1642 um2 | none given | rterm_dc 50.01 ohm at tt (54.81 ss_0c, 45.44 ff_105c; 44 to 56); lu_distance 2.50 um |
| cml_buffer | 23.3 x 13.1 um = 305 um2 | none given | buffer_alone_gain 8.65 dB at ff_105c on an ideal 1.5 mA tail (>= 6.02); lu_distance 5.86 um |
| tail_mirror | 89.1 x 44.4 um = 3957 um2 | none given | mirror_out 1468.8 uA at ss_0c (1350 to 1650); lu_distance 9.20 um |
| decap | 304.1 x 315.8 um = 96035 um2 | 0.12 mm2 | decap_c 314.6 pF at ss_0c (315.7 tt, 315.0 ff_105c; at least 300); lu_distance 10.8 um |

### The hard macro

layout/genpadrx.py (`make macro-layout`) draws the top cell genpadrx: the six cells as `make layout`
draws them, the kit's bondpad for the four pads (VSS, PAD_P, PAD_N, VDD at 100 um pitch), the kit's
inductor2 for L1 to L3 of each leg at `make inductors`' geometry (models/inductors.sp), and the VDD and
VSS straps as TopMetal2 stripes, placed and wired by hand; doc/floorplan.md describes it and the
datasheet's Integration section gives its pins and keep-outs. Its configuration, signoff/genpadrx_macro.toml
(kind analog, the five corners of signoff/genpadrx.toml), holds the rows on the macro alone: the
differential return loss at the drawn pads (at least 10 dB to 8 GHz) and the buffer's eye at the drawn
output pins (the prbs bench's sources and PRBS7 at the pads, 20 fF on each pin: at least 150 mV and 0.6
UI, and the clamp's gate quiet), on the macro's own netlist (`make macro-netlist`,
layout/macro_netlist.py): Magic cannot extract the kit's inductor, so Magic extracts the drawing without
its inductors and the six inductors are added back with their model (models/inductor2.sp: Wheeler L, Q
= 10 at 8 GHz, the coil's capacitance on paper) and each segment's feeds as inductance on paper, all in
one flat cell. It also runs the project's own measurement of the drawn TopMetal2 spaces (layout/wide_space.py,
the row tm2_wide_run below). signoff/genpadrx.toml keeps listing the leaf cells only.

| 844.5 x 703.8 um = 594,345 um2 | `signoff run signoff/genpadrx_macro.toml` in the clean-clone CI of tree ec65480 (Sign-off time) |
|---|---|
| drc | no violation in the kit's decks (no density or antenna rules) |
| tm2_wide_run | 43.00 um against 50 um: met. The project's own measurement (layout/wide_space.py) of the longest run of a TopMetal2 space under 5 um beside a line wider than 5 um, the kit's recommended TM2.bR, which the kit's deck as signoff runs it does not report inside one merged shape (*Layout: the six drawn cells*, section "Wide-line spacing"; the tool item wide_space_merged); the straps' slits are bridged at least every 45 um. Its planted fault, tm2_slit_unbridged (one slit left open, 212 um), is caught |
| lvs | matched: the kit's KLayout deck (which signoff runs for a cell holding inductor2), the six inductors as devices of three terminals (their leads and the substrate) |
| lef | the LEF abstract (`make lef`, Magic's `lef write` from the drawn GDS, layout/lef.tcl) true of the layout: 11 pins on their own nets' metal, every other metal an obstruction |
| macro_return_loss | **1.47 dB at tt**, 1.38 dB at worst (ss_105c_bcs) against 10 dB: **missed, pending**. Each lead's feed to its tap is 183 to 516 um, 352, 741 and 1120 pH on the three segments of 679, 150 and 151 pH; without the feeds' inductance (a capacitance-only extraction has none) the netlist as first drawn read 11.26 dB. *Design failures*, section "The macro's line" |
| macro_eye_height | **127.63 mV at tt**, 103.99 mV at worst (ss_105c_bcs) against 150 mV: **missed, pending** (as first drawn, 43.33 to 58.67 mV). The outputs run alone to the pins now (59.79 and 57.65 fF, from 91.8 and 76.2), the feeds stand apart; the line's feeds and the outputs' 700 um still hold it down. *Design failures*, section "The macro's eye" |
| macro_eye_width | 0.8408 UI at worst (ss_0c), 0.8716 UI at tt, against 0.6 UI: met |
| macro_clamp_quiet | at most 0.00013 mV (ff_105c) against 50 mV: met |

The eye rows of Results are on ip/genpadrx.sp, whose outputs carry the buffer cell's extraction and the
benches' 20 fF; at the macro's output pins the eye is the row above. The real-number model (its poles from
ip/genpadrx.sp) reads 241.87 mV at tt (`signoff sim signoff/genpadrx.toml model --corner tt` on tree 46b695e's netlists) against the macro's 127.63 mV, 89.5 % (pending
as macro_model_eye_error).

The straps' resistance from the drawing replaces the floorplan's estimate in the bus model
(models/bus.sp): 9.6 squares on zap 1's path where the floorplan had 7, and the decoupling block's VDD
now 4.0 squares from the clamp's node; the HBM and CDM rows above are from that model.

![the hard macro](doc/layout_genpadrx.png)

### Sign-off time (design review D1, D2)

The extracted rail clamp once set the cost of every bench: its 10 mm device extracts as 1125 MOS fingers,
and prbs at tt took 605 s on Magic's netlists of the core and the clamp. layout/merge_fingers.py (`make
merged`, tests/test_merge_fingers.py) merges each group of identical parallel fingers of those two cells
into one device with m = count, every capacitor kept: 1125 devices into 25 for the clamp, 91 into 28 for
the core. On the same tree, prbs at tt read the same eye (207.97 mV, 0.9845 UI) in 38.5 s against 605 s,
and the ramp bench at tt the same 0.0718151 mA in 9.5 s against 26.6 s (doc/failures.md, the
extraction's fingers merged). The buffer's extraction is merged device by device (`merge_fingers.py
--schematic`: each device's own fingers into one instance, never two devices), so that the offset row
draws each pair device's and each load's mismatch once, as the kit draws one device (design review E5);
the tail mirror's the same way since the macro's eye row came (its 144 fingers, more than half of the IP's
MOS instances, into its two devices and 16 dummies: the prbs bench at tt read the same eye, tail current
and tail node in 65.3 s of ngspice against 134.6 s, one run each on the machine where CI runs). The corners are five, as the specification allows: the cross corner ff_0c_wcs was
dropped, being worst for no binding row (signoff/genpadrx.toml says so).

The whole `.ci/run` on a clean clone (`git clone`, `HOME` empty, `CI=true`, `/usr/bin/time bash .ci/run`, 8
cores), against a budget of 90 CPU-minutes (user plus sys), on this machine, where CI runs: tree f20768c
(the macro's eye rows, the outputs rerouted, the feeds apart, the tail mirror merged device by device):
exit 0, **48.0 CPU-minutes (2803 s user, 76 s sys)**, 21 min 43 s; pytest 131 passed; SIGNOFF PASS on the
seven configurations of before (genpadrx's faults 2 of 2 caught: ramp_current 665.5 mA at ff_105c,
model_eye_height 125.7 mV at ss_105c_bcs) and SIGNOFF OPEN on genpadrx_macro: DRC, LVS, pex and the LEF check
pass, macro_eye_width and macro_clamp_quiet are met, macro_return_loss and macro_eye_height miss, both on
the pending list. Again on tree 33622a9 (f20768c with its documents filled in): exit 0, 49.3 CPU-minutes
(2880 s user, 78 s sys), 21 min 42 s, the same verdicts; and on tree e1718a2 (the eye row's input amplitude
stated in the documents): exit 0, 46.5 CPU-minutes (2718 s user, 72 s sys), 20 min 29 s, the same verdicts; and on tree f58c7d0 (the
plots' captions mended; documents only), `HOME=$(mktemp -d)`, exit 0, 55.6 CPU-minutes (3253 s user, 84 s
sys), 24 min 15 s, the same verdicts and the macro's two misses at the same figures; and on tree ec65480 (the
TopMetal2 straps' slits bridged, the row tm2_wide_run and its fault tm2_slit_unbridged), `HOME=$(mktemp -d)`,
exit 0, **50.0 CPU-minutes (2924 s user, 78 s sys)**, 22 min 54 s; pytest 143 passed; the same verdicts
(genpadrx_macro's faults 1 of 1 caught: tm2_wide_run 212 um; tm2_wide_run 43.00 um met; macro_return_loss
1.38 dB and macro_eye_height 103.99 mV at worst, both on the pending list); and on tree dbdd79b (ec65480
with its documents, the two layout measurements' shared code in layout/gds_measure.py), `HOME=$(mktemp -d)`,
exit 0, **47.9 CPU-minutes (2801 s user, 72 s sys)**, 21 min 36 s; pytest 143 passed; the same verdicts and
figures (lu_distance of the six cells as before). The CPU time is the machine's: this machine read tree 5355dce (before the macro's eye
bench) at 88.3 CPU-minutes (5191 s user, 104 s sys), 35 min 49 s, where another had read the same code (tree
3c7c073) at 48.7, and tree 46b695e (the eye bench, the mirror not yet merged) at 100.2, over the budget (*Design
failures*, section "The macro's eye"). The mirror's merge moved 157 of the genpadrx run's 533 figures by at
most 0.085 % and no row's worst figure at three digits; the documents' genpadrx figures come from the runs
they name (trees e8baa4d, 3fdf67b and a3e402c, run on an earlier session's machine). The macro's configuration costs the
macro's DRC, LVS, extraction and LEF check, its benches at five corners (macro_prbs about 47 s a corner
at a 1 ps step, from its folder's files) and its planted fault (77 s in the run of tree ec65480: the
copy's macro redrawn, extracted and measured); `make macro-netlist` and `make lef` run before it. Not run on two cores (at 48
CPU-minutes they need at least 24 of CI's 120 minutes). The earlier trees' figures (design review E6):
tree 978b55a read 92.8 on one machine, tree 2a766b9 80.7, tree 685bdc6 47.4 on one and 80.7 to 95.1 on
another. What design review D7's benches cost and what was saved is in *Design failures*, section
"Sign-off time with design review D7's benches": the model bench compares with the transistors at tt
only, the HBM rating bisects on the two zaps that fail first, the CDM deck has no XSPICE block, and
`signoff run` runs at most four simulations at once (the Makefile's SIGNOFF_JOBS). Each bench's share
is in *Characterisation*, section "Sign-off time".

## Commands

On a fresh clone, `make` and `make test` each set up what they need first: the venv .venv with the
project's Python packages (the Makefile's .venv/installed), the six layouts and the merged extraction.
They need the tools below on PATH and PDK_ROOT set. `make` on a fresh clone of tree f20768c, HOME empty,
8 cores, on the machine where CI runs: exit 0 in 21 min 43 s (1375 s user, 33 s sys), the macro's benches
reading macro_return_loss 1.47 dB and macro_eye_height 127.97 mV at tt (both on the pending list). On an
earlier session's machine: tree 45608f1 16 min 55 s (1110 s user, 27 s sys), tree ff24abb (before the
macro) 16 min 34 s.

- `make` sizes the ladder (`python -m genpadrx.sizing`, writing models/ladder_values.sp: the band 0.1 to
  8 GHz, the largest pad-node share that holds the tool's --rl-min), draws the six cells, extracts and
  merges the ladder core, the clamp, the decoupling block, the buffer and the tail mirror, and runs every bench at tt with
  `signoff sim`, then prints the results table; then it draws and extracts the hard macro and runs its
  return-loss and eye benches at tt (recorded misses, which the run's check passes as pending).
- `make macro-layout` draws the hard macro (layout/genpadrx.py): build/layout/genpadrx.gds, the same
  drawing without its inductors (genpadrx_wiring.gds) and each segment's feeds on paper
  (genpadrx_feeds.sp); `make macro-netlist` extracts the macro (Magic, on the drawing without its
  inductors) and writes its own netlist build/merged/genpadrx.spice; `make macro-tt` runs its return-loss
  and eye benches at tt; `make lef` writes its LEF abstract. `make` and `make test` run them.
- `make layout` draws build/layout/CELL.gds for the six cells (`make layout CELLS=rail_clamp` one of them);
  `make merged` extracts the ladder core, the clamp, the decoupling block, the buffer and the tail mirror
  (`signoff extract`) and merges their fingers into build/merged/ (the buffer and the mirror device by
  device).
- `make test` is the test command: the layouts and the merged extraction, then the Touchstone view
  (`make touchstone`), then pytest (the sizing tool, the latch-up measurement, the merge of the fingers,
  the eye and PRBS7 scripts, the model's pole and hold fits, the model's testbench in Icarus, the
  Touchstone writer, and the Touchstone view read back by scikit-rf), then `signoff run` on each
  configuration in signoff/, then the pending list signoff/pending. CI runs it through `.ci/run`.
- `make touchstone` writes the Touchstone view: build/touchstone/genpadrx_CORNER.s4p, the extracted
  front end's 4-port S-parameters (ports 1 PAD_P, 2 PAD_N, 3 OUT_P, 4 OUT_N, 50 ohm) over 0.1 to 20
  GHz, at tt and at the return loss's worst corner (from the sparam bench at all five corners), with
  the sparam bench's rl_min_db beside each (genpadrx_CORNER.json) for tests/test_touchstone.py.
  Generated, never committed.
- `make char` runs the one-device decks (doc/characterisation.md); `make load` remakes the sizing
  tool's load table from char/rx_load.sp; `make plots` draws the README's and the datasheet's plots
  (doc/plots.py, after `make test`; it runs one HBM zap at tt for its waveforms, and renders the six
  layouts); `make cdm-dies` runs the CDM bench at tt on three dies (build/cdm-dies.md; `make cdm-dies
  CDM_CDEC=100p` at another decoupling); `make hbm-bare` runs the HBM bench without the junctions' high-current law (a recorded miss);
  `make inductors` chooses the line segments' kit geometry and prints their area (layout/inductors.py,
  writing models/inductors.sp); `make lef` writes the
  macro's LEF abstract build/lef/genpadrx.lef from its drawn GDS with Magic (layout/lef.tcl, its pins
  from LEF_PINS_genpadrx; `make lef CELLS=rx_term LEF_PINS_rx_term="INP:input ..."` for another cell);
  `make model-corners`
  runs the model's bench at every corner into build/model-corners with MODEL_COMPARE=all, which compares
  the model with the transistors at every corner (the signoff run compares them at tt, where
  model_eye_error binds);
  `make tests/cases/rnm_params_tt.svh` remakes the model testbench's test case from the model bench at
  tt; `make cost` runs every bench of the sign-off's rows again, one `signoff sim` a bench under GNU time,
  and writes each bench's CPU seconds to build/cost.md.

## Tools the project needs

- `signoff`, the project's sign-off command, already on the machine. Only its last line
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every item that failed is on the pending
  list signoff/pending, which CI prints.
- ngspice 45, KLayout 0.30 (`klayout -zz` for the layout scripts), Magic and Netgen (which signoff calls for
  the extraction and LVS; Magic also writes the LEF abstract, `make lef`) and the IHP SG13G2 kit under $PDK_ROOT, all on the machine; Python 3.11 with
  numpy, scipy, pytest, matplotlib, klayout (the module, for layout/lu_distance.py, layout/wide_space.py and the plots) and
  scikit-rf (the Touchstone reader of tests/test_touchstone.py), which the Makefile installs into .venv; make, patch and Icarus Verilog (iverilog, vvp: the real-number model)
  from Debian, which `.ci/run` installs; GNU time (/usr/bin/time) for `make cost` only.

## Documents

- doc/datasheet.md: the datasheet: pins, bias and trim, every figure tagged (model or
  extracted) with its run, area, the lumped line, the differential protection, the model.
- doc/characterisation.md: the one-device decks and what they set; the drawn core's tap capacitance that
  the sizing tool takes; the fast, hot, low-supply crossing; GATE's n-well; CDM over package sizes and
  the CDM rating; each bench's share of the sign-off's CPU time.
- doc/layout.md: the six drawn cells, their matching, the strap rule and each path's rating, the latch-up
  distance, the wide-line spacing; doc/layout_CELL.png, each cell rendered.
- doc/floorplan.md: where the cells and pads sit, and the supply buses' resistance.
- doc/design_review.rst: the review table: every finding of the design review (R1 to R12, S1 to S3, the
  first cut's C1 to C8, the drawn IP's D1 to D7 and the whole front end's E1 to E6) and M1 to M3, found
  after it, each with its failing case, severity, fix and the run or test that covers it.
- doc/failures.md: each design failure met, with its cause and fix; doc/attempts/: one record an attempt
  at a CDM row (attempts 1 to 7).
