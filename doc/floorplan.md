# The drawn macro and its supply straps

The top cell genpadrx is drawn by layout/genpadrx.py (`make macro-layout`): the six drawn leaf cells as
`make layout` draws them, the kit's bondpad PCell for the four pads and the kit's inductor2 PCell for
the six line segments, placed and wired by hand (no router). Its LVS netlist is ip/genpadrx_macro.sp;
its configuration signoff/genpadrx_macro.toml. The macro is 844.5 x 703.8 um (0.594 mm2). Its picture,
drawn by KLayout with the kit's layer properties, is doc/layout_genpadrx.png. Coordinates below are
in um, x = 0 on the centre line, y = 0 at the pads' outer edge; the N leg is the P leg's mirror image
about x = 0.

| part | x (um) | y (um) |
|---|---|---|
| bond pads VSS, PAD_P, PAD_N, VDD (80 x 80 um) | -190 .. -110, -90 .. -10, 10 .. 90, 110 .. 190 | 0 .. 80 |
| VSS strap (TopMetal2, stripes of 28 and 21 um) | -228 .. 100 | 86 .. 138 |
| tail_mirror (under the VSS strap) | -44.6 .. 44.6 | 91.2 .. 135.6 |
| esd_ladder_core P and N (N mirrored) | -94.6 .. -29.4 and 29.4 .. 94.6 | 137.0 .. 207.5 |
| rx_term, cml_buffer (between the cores) | -22.8 .. 22.8, -11.7 .. 11.6 | 150.6 .. 186.7, 188.9 .. 202.1 |
| VDD strap (TopMetal2, stripes of 19, 17.5 and 17.5 um) | -100 .. 228 | 202 .. 262 |
| VDD pad riser | 114 .. 190 | 78 .. 203 |
| rail_clamp (upside down, its VDD strap on the VDD strap) | -111 .. 111 | 257 .. 388 |
| decap (its VSS strap on the clamp's) | -152.1 .. 152.1 | 388 .. 703.8 |
| VSS sheet (the clamp's and the block's VSS to the VSS strap) | -228 .. -112 | 86 .. 400 |
| VDD riser (to the block's VDD) | 173 .. 228 | 202 .. 703.8 |
| the static pins' channel (Metal5) | 154 .. 168 | 210 .. 703.8 |
| the outputs' rows (Metal5, under the VDD strap's slits) and columns (under the VSS sheet's slits) | -200.25 .. 8.49 | 222 .. 223 and 242.5 .. 243.5; columns at -199.75 and -170.0 up to 703.8 |
| L1, L2, L3 of the P leg (IND boxes) | -422.2 .. -261 | 86 .. 246, 251 .. 398, 403 .. 550 |
| L1, L2, L3 of the N leg | 261 .. 422.2 | the same |

The boxes are the placed cells' bounding boxes in build/layout/genpadrx.gds (`make macro-layout`, tree
e8baa4d's drawing, read with the klayout module; no cell has moved since); the straps' spans and the
pins' paths are layout/genpadrx.py's constants.

- The pads run VSS, PAD_P, PAD_N, VDD (ground, signal, signal, supply) at 100 um pitch, as the
  floorplan before the drawing had them: each is the kit's bondpad, 80 um square, TopMetal2 and
  TopMetal1 only (no lower metal under the pad, so no more capacitance on the pad node than the two top
  metals make). Each pad's pin label sits on its TopMetal2 ring outside the passivation opening, which
  Magic reads as glass and not as metal.
- Each ladder core sits behind its pad on the VSS strap, its T1 side outward; the pad rises to T1 on
  TopMetal1 under the strap, 10 um wide (1.5 A at the pulse rule, against 1.33 A; layout/genpadrx.py prints
  each strap's rating) and about 70 um long (which adds series inductance between the pad and T1; the
  sparam bench on the schematic model read more return loss with 40 and 80 pH there, 14.05 and 14.54 dB
  against 13.32 at tt, *Design failures*, section "The macro's line").
- The cores' secondary ports are joined in the macro on Metal3 (GN, GP and GV to GATE; GS to the core's
  VDD strap), and T4 to the RX port: in ip/esd_ladder.sp each meets its node through an on-resistance
  model, which is not a drawn device.
- The termination and the buffer sit between the cores' columns, the tail mirror under the VSS strap
  between the pads' tops and the cores (its active 11.2 um from the pads, the kit's recommended Pad.d1R).
- The VDD strap lies over both cores' tops and joins the VDD pad by a riser beside core N. The rail clamp
  sits upside down on it, its own VDD strap on the VDD strap across its whole 222 um. The decoupling block
  sits on the clamp, their VSS straps abutting; the clamp's and the block's VSS go back to the VSS strap by
  a TopMetal2 sheet down the left side (the N leg's feeds cross the right side on TopMetal1, so no return
  runs there). The block's VDD comes from the VDD strap by a riser beside the clamp and by TopMetal2
  fingers over the block, down by TopVia2 onto its TopMetal1 VDD sheet (its MIMs' top plate), so that it
  enters along the block's whole height.
- Every TopMetal2 strap is drawn as parallel stripes at most 28 um wide, 3 um apart (the kit's Slt.c.TM2:
  no TopMetal2 wider than 30 um without a slit), and a stripe that meets a cell's strap is narrow enough
  that the two stay under 30 um. Each slit is closed by a 3 um bridge at least every 45 um where it lies
  open (the kit's recommended TM2.bR: 5 um of space beside a line wider than 5 um over a run of more than
  50 um), and the decoupling block's TopMetal2 fingers start 5 um above its VSS strap (*Layout: the six drawn
  cells*, section "Wide-line spacing").
- The three line segments of each leg stand in a column outside the VSS sheet (P) or the VDD riser (N),
  L1 at the bottom, their leads facing the core. Each lead is fed on TopMetal1 (5 um) down a bay beside
  the column (N2, N3 and RX 7 and 11 um apart above the pad's lead) and across to the core's gap, under
  the sheet; N2, N3 and RX rise there by TopVia2 to
  TopMetal2 stripes over the ladder's taps and drop onto T2, T3 and T4. The feeds run 183 to 516 um from a
  lead to its tap (layout/genpadrx.py prints each, with its inductance on paper). They are the macro's
  weakness: *Design failures*, section "The macro's line".
- The static pins VCM, IREF and TRIM2..0 run on Metal5 from their cells to a run of Metal4 rows under the
  VDD strap, to a channel between the decoupling block and the VDD riser, and up it on Metal5 to the top
  edge, where each is labelled. The buffer's outputs OUT_P and OUT_N run apart from them, each a 1 um
  Metal5 line of its own: up from the buffer, west under a slit of the VDD strap, and up under a slit of
  the VSS sheet (the slits' bridges cross over them) and on beside the decoupling block, with no TopMetal2
  over it above the sheet, to the top edge; 20 to 30 um from each other (59.79 and 57.65 fF each, 1.4 fF
  between them: each net's capacitors summed in build/merged/genpadrx.spice, `make macro-netlist` on tree
  ec65480). They are still about
  700 um long, which the macro's eye does not allow (*Design failures*, section "The macro's eye").

## The straps' resistance

models/bus.sp holds the drawn straps' squares of TopMetal2, each at the sheet's maximum, 14.5 mohm/sq
(SG13G2 Process Specification, Sheet Resistance), on the bus model's nodes (the pads, each core, the
midpoint between the cores on each strap, the clamp's node and the decoupling block's VDD):

| path | floorplan before the drawing | drawn | at 14.5 mohm/sq |
|---|---|---|---|
| VDD pad to core N (RV1) | 2.5 sq | 3.3 sq | 48 mohm |
| core N to the midpoint, the midpoint to core P (RV2, RV3) | 1.25 sq each | 1.23 sq each | 18 mohm each |
| the midpoint to the clamp's VDD (RVC) | 1 sq | 0.2 sq | 3 mohm |
| the clamp's node to the decoupling block's VDD (RVD) | 0 (on the clamp's node) | 4.0 sq | 58 mohm |
| VSS pad to core P (RS1) | 2.5 sq | 1.9 sq | 28 mohm |
| core P to the midpoint, the midpoint to core N (RS2, RS3) | 1.25 sq each | 1.36 sq each | 20 mohm each |
| the midpoint to the clamp's and the block's VSS (RSC) | 1 sq | 4.9 sq | 71 mohm |

So zap 1 (+PAD_P to the VSS pad: core P's VDD, the midpoint, the clamp, back by its VSS) meets 1.23 +
0.2 + 4.9 + 1.36 + 1.9 = 9.6 sq, 0.14 ohm (the floorplan: 7 sq, 0.10 ohm); the cells' own straps are
inside their extraction (capacitance only) and are not counted. The clamp and the block above the VDD
strap make the VSS return and the block's VDD long; what that costs the CDM and HBM rows is in the
README's results and *Design failures*, section "The macro's line".
