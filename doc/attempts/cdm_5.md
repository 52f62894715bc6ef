# CDM attempt 5: attempt 4 with the decoupling block, 5 x 23 tiles

Rows: cdm_vox and cdm_vrev (design review E1).

Change, in the tree: attempt 4's ladder and the new leaf block decap (ip/decap.sp, layout/decap.py) on
the clamp's node, VDDC to VSSC: sg13_hv NMOS capacitance in inversion with a MIM over each tile, 5 x 23
tiles of 32 fingers (10 x 1.5 um), 304.1 x 359.4 um = 0.109 mm2; 208 pF at 0 V, 361 pF at 1.2 V,
373 pF at 3 V (char/decap_cv.sp, schematic, tt).

Runs: `signoff sim signoff/genpadrx.toml cdm --corner tt`, then `--corner ss_0c,ss_105c,ff_105c,
ss_105c_bcs` (all six blocks extracted).

| figure, worst of the four discharges | attempt 4, tt | attempt 5, tt | attempt 5, every corner |
|---|---|---|---|
| cdm_vox, TC 250 | 3.04 V | 2.37 V | 2.39 V (ss_0c) |
| cdm_vrev, TC 250 | 6.90 V | 4.61 V | 4.63 V (ss_0c) |
| rail, -250 V through PAD_P | 3.45 V | 1.83 V | |
| cdm500_vox / cdm500_vrev | 3.97 / 10.93 V | 3.10 / 7.94 V | 3.18 / 7.98 V |

Both rows met at every corner. Not kept as the final size: the block was to be the least that meets
the rows (attempts 6 and 7).
