# CDM attempt 2: the rail clamp's kick capacitor twice

Rows: cdm_vox and cdm_vrev (field-induced CDM at TC 250; *Design failures*, section "Field-induced CDM").

Change, on a copy of the tree: the kick capacitor from VDD to the clamp's gate (XCC in ip/rail_clamp.sp)
four MIMs of 70.7 x 70.7 um in place of two, 30 pF in place of 15 pF, in the schematic and in the
merged extraction of the clamp alike, so that the clamp's gate follows more of the rail's first edge
and the clamp is further on within CDM's 100 ps.

Run, on the copy, all five blocks extracted: `signoff sim signoff/genpadrx.toml cdm --corner tt`, then
`--corner ss_0c,ss_105c_bcs`.

| figure, TC 250, worst of the four discharges | as built | attempt 2 |
|---|---|---|
| cdm_vox at tt / ss_0c / ss_105c_bcs | 2.99 / 3.05 / 3.09 V | 2.84 / 2.91 / 2.84 V |
| cdm_vrev at tt / ss_0c / ss_105c_bcs | 8.72 / 8.78 / 9.20 V | 8.16 / 8.24 / 8.54 V |
| rail at tt, -250 V through PAD_P | 3.43 V | 2.88 V |

Cost: the two MIMs add 10000 um2 to the clamp cell, which is 29082 um2 of its 0.03 mm2 budget as built.
Not run on the copy: ss_105c and ff_105c, and the clamp's power-up rows (ramp_current and the release
rows), which a larger kick moves. Not taken: over the area budget, and vrev still misses by 3.5 V.
