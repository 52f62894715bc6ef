# CDM attempt 7: the decoupling block at 5 x 20 tiles (kept)

Rows: cdm_vox and cdm_vrev (design review E1).

Change, in the tree (kept): attempt 5 with decap_ny = 20 (ip/decap.sp), 304.1 x 315.8 um = 0.096 mm2;
181 pF at 0 V, 314 pF at 1.2 V, 324 pF at 3 V (char/decap_cv.sp, schematic, tt).

Run: `signoff sim signoff/genpadrx.toml cdm --corner tt,ss_0c,ss_105c,ff_105c,ss_105c_bcs` (all six
blocks extracted).

| figure, worst of the four discharges and five corners | attempt 6 (5 x 17) | attempt 7 (5 x 20) | attempt 5 (5 x 23) |
|---|---|---|---|
| cdm_vox, TC 250 | 2.51 V | 2.45 V (ss_0c) | 2.39 V |
| cdm_vrev, TC 250 | 4.90 V | 4.74 V (ss_0c) | 4.63 V |
| cdm500_vox / cdm500_vrev | 3.33 / 8.47 V | 3.25 / 8.20 V | 3.18 / 7.98 V |

Met at every corner with 0.26 V on vrev, which covers the block's unextracted sheet resistance (up to
about 0.2 V at 3.2 A, estimated) where 5 x 17 tiles did not. The least block tried that meets both rows
with that allowance; the signoff run's figures are in the README.
