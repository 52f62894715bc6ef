# CDM attempt 6: the decoupling block at 5 x 17 tiles

Rows: cdm_vox and cdm_vrev (design review E1).

Change, in the tree: attempt 5 with decap_ny = 17 (ip/decap.sp), 304.1 x 272.2 um = 0.083 mm2, redrawn,
extracted and merged.

Run: `signoff sim signoff/genpadrx.toml cdm --corner tt,ss_0c,ss_105c,ff_105c,ss_105c_bcs` (all six
blocks extracted).

| figure, worst of the four discharges and five corners | attempt 5 (5 x 23) | attempt 6 (5 x 17) |
|---|---|---|
| cdm_vox, TC 250 | 2.39 V (ss_0c) | 2.51 V (ss_0c) |
| cdm_vrev, TC 250 | 4.63 V (ss_0c) | 4.90 V (ss_0c) |
| cdm500_vox / cdm500_vrev | 3.18 / 7.98 V | 3.33 / 8.47 V |

Met, by 0.10 V on vrev. Not taken: the extraction is capacitance only, and the block's Metal5 VSS plane
and TopMetal1 VDD sheet, estimated at 40 to 60 mohm together (ip/decap.sp's header), would add up to
0.2 V at 3.2 A, more than the margin (attempt 7).
