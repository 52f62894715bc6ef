# Floorplan and supply buses

The IP has no drawn top level: the six drawn cells (esd_ladder_core, one a leg, rail_clamp, rx_term,
cml_buffer, tail_mirror and decap) sit in this floorplan, which the bus model (models/bus.sp) and the tap-link estimate
(models/tap_wire.sp) take their lengths from (design review C5, C4).

```
 x (um):      0            100           200           300
 pads:     [ VSS ]      [ PAD_P ]     [ PAD_N ]     [ VDD ]      80 x 80 um pads, 100 um pitch
 straps:   ==VSS strap, TopMetal2, 40 um wide, x 0 .. 200=========
                         ===========VDD strap, TopMetal2, 40 um wide, x 100 .. 300==
 cores:               core P (80 x 80)  core N (80 x 80, mirrored)
                                    |  |   two 40 x 40 um TopMetal2 links at x 150
 clamp:                        [ rail_clamp ]  with rx_term, cml_buffer, tail_mirror beside it
 decap:                  [ decap, 304 x 316 um, behind the clamp on its node ]
 segments:  the three line segments of each leg beside its core (inductors, estimated on paper)
```

- The pads run VSS, PAD_P, PAD_N, VDD (ground, signal, signal, supply), so the two signal pads are
  neighbours and each supply pad is one pitch from its nearer signal pad.
- Each ladder core sits behind its own pad; the clamp sits behind the straps' midpoint, between the two
  cores, so each leg's zap path through the clamp is the same length. The decoupling block (design
  review E1) sits behind the clamp, on the clamp's node (VDDC, VSSC in models/bus.sp), its VDD and VSS
  straps (TopMetal2, across its 304 um width) joined to the clamp's; the links between the two are
  assumed short and are not in the bus model, which takes the block on the clamp's node.
- The straps are TopMetal2 (the lowest sheet resistance, 7.5 to 14.5 mohm/sq, SG13G2 Process
  Specification, Sheet Resistance), 40 um wide. The bus model takes the sheet at its maximum at every
  corner.

| path (zap) | squares | resistance at 14.5 mohm/sq | drop at 1.33 A |
|---|---|---|---|
| zap 1, +PAD_P to VSS: core P VDD, clamp, VSS pad | 1.25 + 1 + 1 + 1.25 + 2.5 = 7 | 0.10 ohm | 0.135 V |
| zap 4, -PAD_P to VDD: VDD pad, clamp, core P VSS | 2.5 + 1.25 + 1 + 1 + 1.25 = 7 | 0.10 ohm | 0.135 V |
| zap 3, +PAD_P to VDD: core P VDD to the VDD pad | 1.25 + 1.25 + 2.5 = 5 | 0.073 ohm | 0.096 V |
| zap 2, -PAD_P to VSS: the VSS pad to core P VSS | 2.5 | 0.036 ohm | 0.048 V |

Design review C5 puts the whole thin-oxide margin of the first cut at 0.48 ohm at 1.33 A; the buses take
0.10 ohm of it in the worst zaps. The straps inside the six drawn cells are extracted for capacitance only;
their own widths are given with each cell's layout in the datasheet.
