# CDM attempt 4: the ladder weighted to the pad

Rows: cdm_vox and cdm_vrev (field-induced CDM at TC 250; *Design failures*, section "Field-induced CDM";
design review E1).

Change, in the tree (kept): the ladder sized for the binding band, 0.1 to 8 GHz, with the largest
pad-node share of the same 480 fF of diode capacitance a leg that keeps the return loss at 11.5 dB or
more at its worst corner on the extraction (the sizing tool's --rl-min, `make size`; the Makefile's
SIZING_ARGS say how its target was set): 69.3 % at the pad node, 390 um NMOS and 557 um PMOS edge in
section 1 (197 and 281 um before), the core redrawn, extracted and merged. No decoupling block yet.

Run: `signoff sim signoff/genpadrx.toml cdm --corner tt` (all five blocks extracted, the decoupling
instance left out of a working copy of ip/genpadrx.sp for this run only).

| figure, tt, worst of the four discharges | as built before (35 % at the pad) | attempt 4 |
|---|---|---|
| cdm_vox, TC 250 | 2.99 V | 3.04 V |
| cdm_vrev, TC 250 | 8.72 V | 6.90 V |
| rail, -250 V through PAD_P | 3.43 V | 3.45 V |
| cdm500_vox / cdm500_vrev | 3.87 / 14.61 V | 3.97 / 10.93 V |

The pad section's drop fell by 1.8 V; the rail did not move, and vrev still misses by 1.9 V: the rail
decides the rest (attempt 5). Cost: the return loss to 8 GHz 12.02 dB at ss_105c (13.47 dB before);
the 12 GHz stretch row reads 4.27 dB at its worst corner (ss_105c_bcs), against 11.24 dB before (the
sparam bench at all five corners).
