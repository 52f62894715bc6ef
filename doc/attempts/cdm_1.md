# CDM attempt 1: the pad node's section twice as wide

Rows: cdm_vox and cdm_vrev (field-induced CDM at TC 250; *Design failures*, section "Field-induced CDM").

Change, on a copy of the tree: the pad node's ladder section at twice its junction edge, 394 um NMOS and
562 um PMOS (lad_wn1, lad_wp1 in models/ladder_values.sp; the section's devices in the merged
extraction of the core at twice their m, so that signoff accepts it as the extraction; the section's
on-resistance and forward law follow the widths in ip/esd_ladder.sp).

Runs, on the copy, all five blocks extracted: `signoff sim signoff/genpadrx.toml cdm --corner tt` and
`signoff sim signoff/genpadrx.toml sparam --corner tt,ss_105c,ff_105c`.

| figure | as built, tt | attempt 1, tt |
|---|---|---|
| cdm_vox, TC 250, worst of the four discharges | 2.99 V | 2.93 V |
| cdm_vrev, TC 250, worst of the four discharges | 8.72 V | 6.81 V |
| cdm500_vox / cdm500_vrev | 3.87 / 14.61 V | 3.78 / 10.77 V |

Cost: the return loss to 8 GHz 11.15 dB at ss_105c (13.47 dB as built) and to 12 GHz 7.35 dB at ff_105c
(11.24 dB as built; the stretch row return_loss_12g asks 10 dB). Not taken: vrev still misses by 1.8 V
and the 12 GHz stretch fails.
