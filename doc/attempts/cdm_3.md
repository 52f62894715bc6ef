# CDM attempt 3: attempt 1 with the clamp's device twice and its kick four times

Rows: cdm_vox and cdm_vrev (field-induced CDM at TC 250; *Design failures*, section "Field-induced CDM").

Change, on a copy of the tree: the pad node's section as in attempt 1 (394 um NMOS, 562 um PMOS), the
clamp's device at 20 mm (XMC, 2000 fingers of 10 um) and its kick capacitor eight MIMs of 70.7 um
(60 pF), in the schematic and in the merged extractions alike: the least that the two causes, the pad
section's drop and the rail, can be brought to by sizing.

Run, on the copy, all five blocks extracted: `signoff sim signoff/genpadrx.toml cdm --corner tt`.

| figure, tt, worst of the four discharges | as built | attempt 3 |
|---|---|---|
| cdm_vox, TC 250 | 2.99 V | 2.62 V |
| cdm_vrev, TC 250 | 8.72 V | 5.57 V |
| rail, -250 V through PAD_P | 3.43 V | 2.19 V |
| cdm500_vox / cdm500_vrev | 3.87 / 14.61 V | 3.32 / 8.86 V |

Cost: the return loss as attempt 1 (7.35 dB to 12 GHz at ff_105c); the clamp cell about twice its
0.03 mm2 budget. Not taken: vrev still misses by 0.57 V at tt with every lever at twice or more, and the
return loss and the area do not allow it.
