* cml_buffer: resistor-loaded sg13_lv source-coupled pair, the receiver's first gain stage.
* INP/INN come from the ladder's last node behind the secondary stage at VCM = 0.8 V; TAIL goes to
* tail_mirror (about 1.5 mA). OUTP rises when INP rises. Outputs see 20 fF a side in the benches.
*
* Bias (char/pair_vgs.sp, ss 0 C, Vds 0.4 V, source 0.18 V above the bulk): at 15 uA/um an L 0.18 um
* device needs Vgs 0.58 V with gm/Id 11.8; L 0.20 um sits between that and L 0.24 (0.555 V, 11.1).
* At 0.75 mA a side over 36 um (21 uA/um) the pair's Vgs is 0.60 V at ss_0c, so the tail node holds
* 0.20 V with the inputs at 0.8 V (>= 0.15 V, design-review R1, R2; 0.24 V at 0.5 mA a side).
* Gain: gm R with rds, 2.6 (ss_105c_bcs, bcs loads) to 3.6 (ss_0c) at 0.75 mA a side and 560 ohm
* (benches/buffer.sp, all five blocks extracted, before the mirror was redrawn). The tail was 1.0 mA
* (gain 2.1 at ss_105c_bcs, eye 159.8 mV there with all five blocks extracted); design review D4 asked
* for the eye at 180 mV or more at its worst corner, with the power budget unused (6 mW, 1.3 mW spent):
* 1.5 mA with the same pair and loads gave 193 mV there, where a 1.5x wider pair (Cin +40 %, eye 179
* mV) or lower loads (eye 178 mV) gave less (doc/failures.md, the eye's margin). 500 ohm loads gave
* only 1.96 at ff_105c at 1.0 mA (bcs loads, low gm/Id hot), so the loads went to 560 ohm.
* Bandwidth: 560 ohm x (20 fF load + about 15 fF drain, Cgd and wiring) gives a pole near 7 GHz.
* Layout (layout/cml_buffer.py): each side as two-finger units in a row A B B A (common centroid), a
* dummy unit at each end with gate, drain and source on VSS (shorted, so LVS drops them; they are not
* in this netlist), a p+ tie ring on VSS around the pair and the loads.
* Offset (design-review R11, Avt 3.9 mV um, dL 2 nm a device): W L = 7.2 um2 gives 1.45 mV of Vth a
* device, dL/L = 1 % gives 0.9 mV at gm/Id 11.5; with the loads' share about 2.5 mV for the pair.
* The kit draws dL and dW once an instance: the benches simulate the extraction with each device's own
* fingers merged into one instance (m = count), which draws as the kit draws this ng = 4 device; Magic's
* one instance a finger averages dL and dW over four draws (design review E5). Offset, sigma of the
* offset row's 30 fixed-seed samples at tt (signoff sim offset, all five blocks extracted): 2.87 mV
* merged, 2.01 mV on Magic's one instance a finger.
.subckt cml_buffer INP INN OUTP OUTN TAIL VDD VSS
* Pair, each side its own instance so that mismatch draws them apart. W 36 um, L 0.20 um (see above);
* four 9 um fingers share the drains, which halves the drain junction on the outputs.
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=36u l=0.20u ng=4
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=36u l=0.20u ng=4
* Loads: 560 ohm rppd (260 ohm/sq x 6.2/3 sq + 2 x 11.7 ohm heads); w 3 um, 18.6 um2 for matching
* (R11: >= 2 um wide, >= 10 um2); 0.75 mA x 560 ohm = 0.42 V below VDD at balance, output CM 0.78 V at
* tt and 0.62 V at ss_0c (wcs), which leaves the pair 0.42 V of Vds over its 0.20 V tail there.
XRL1 VDD OUTN VSS rppd w=3u l=6.2u
XRL2 VDD OUTP VSS rppd w=3u l=6.2u
* Wire loads: none here. The cell is drawn (layout/cml_buffer.py), so its wiring capacitance left with
* the drawing: the capacitance-only extraction of the layout stands for the estimated wire loads
* (design review C4) that this file held before.
.ends cml_buffer
