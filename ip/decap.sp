* decap: local supply decoupling between VDD and VSS (design review E1; architecture, Beyond the
* specification, item 1): thick-oxide MOS capacitance with MIM above it, as an array of identical tiles.
*
* Connection (char/decap_cv.sp, tt 27 C, 10 fingers of 10 x 1.5 um, C per um2 of gate at 10 MHz):
*   connection                                         0 V     1.2 V   3 V    average 0 to 3 V
*   NMOS in inversion (gate VDD; S, D, bulk VSS)        1.65    4.42    4.64   3.89 fF/um2
*   PMOS in accumulation (gate VDD; S, D, n-well VSS)   1.95    3.80    4.74   3.77
*   PMOS in inversion (gate VSS; S, D, n-well VDD)      1.95    4.42    4.60   3.90
* The NMOS in inversion is used: it gives the most at the powered rail (1.2 V, with the PMOS in
* inversion), and the same charge-average over a 0 to 3 V CDM rise as the PMOS in inversion within
* 0.2 %, while it needs no n-well (the well's enclosure and n+ ties cost area) and its channel fills
* from n+ sources 0.75 um away with electrons (a lower channel resistance than holes at the same
* L). The PMOS in accumulation stays depleted up to about 1 V and gives 14 % less at 1.2 V. Below
* Vth (0 to 0.5 V) every MOS connection gives 1.5 to 2.0 fF/um2; the MIM above (1.5 fF/um2, constant)
* carries the block there. sg13_hv only: its 7.4 nm oxide has no tunnelling leakage to speak of, and
* 3 V across it in a CDM rise is within its rating; a thin-oxide capacitor of this size would break
* the 2 uA leakage row.
*
* Tile (drawn by layout/decap.py, make layout CELLS=decap): one row of decap_nf fingers of 10 um x
* 1.5 um sharing their n+ stripes, a p+ substrate tie strip below them (VSS, the sources' return and
* the latch-up tie: no N+ point is more than about 11 um from it), the gates' poly bar above them
* under a Metal1..Metal4 VDD strip, and one cmim over the tile (Metal5 on VSS, TopMetal1 on VDD).
* The rows of tiles share one Metal5 VSS plane and one TopMetal1 VDD sheet; a VSS strap below the
* array and a VDD strap above it carry the ports on TopMetal2.
*
* Series resistance of one finger (10 um x 1.5 um, 66 fF at 1.2 V), estimated: the channel, filled
* from both sides, R = Rsq L / (12 W) with Rsq = 1 / (mu Cox (Vgs - Vth)) = 10.7 kohm/sq at 1.2 V
* (mu 400 cm2/Vs, Cox 4.67 fF/um2, Vth 0.7 V): 134 ohm; the gate poly, contacted at one end (kit's
* rshg 20 ohm/sq), R = rshg W / (3 L) = 44 ohm; tau about 12 ps, against a 100 ps CDM rise.
* Simulated (char/decap_cv.sp, tt, one finger a copy, at 1.5 GHz): on the kit's RF card (rfmode=1,
* non-quasi-static channel with the gate and bulk networks) 1970 ohm um2 of gate at 1.2 V, 1070 at
* 3 V: 131 ohm a finger (tau 8.7 ps), 4.1 ohm a tile, 41 mohm for the block's 48000 um2 of gate at
* 1.2 V (22 mohm at 3 V); on the default card that the extraction simulates (quasi-static: the gate's
* resistance only) 705 ohm um2, 15 mohm for the block. The extracted block with its MIMs in parallel
* reads 5.9 to 7.0 mohm at 1 and 2 GHz over the corners (signoff run, decap_cap bench).
* Wiring, not extracted (capacitance only), estimated from Magic's sheet figures (Metal5 88, TopMetal1
* 18 mohm/sq): the TopMetal1 VDD sheet fed from the top strap about 7 mohm, the Metal5 VSS plane fed
* from the bottom strap (its holes at the VDD segments taking about a third of each row's crossing)
* about 40 to 50 mohm: the plane, not the devices, sets the block's series resistance as drawn.
*
* The block at the tile count below (5 x 20 tiles of 32 fingers; make layout: 304.1 x 315.8 um =
* 0.096 mm2, within the 0.12 mm2 budget): the least that meets the CDM rows at every corner with room
* for the sheets' resistance above (CDM attempts 5 to 7, Design failures, section "Field-induced CDM": 5 x 17 tiles met vrev by
* 0.10 V, less than the sheets' estimated 0.2 V at 3.2 A; 5 x 20 by 0.26 V):
*   schematic, tt (char/decap_cv.sp): 180.6 pF at 0 V, 313.6 pF at 1.2 V, 324.4 pF at 3 V, 288.3 pF
*     charge-averaged over 0 to 3 V (the MIMs 94 pF of it, constant);
*   extracted (signoff run signoff/decap.toml, decap_cap, 10 MHz): 315.7 pF at tt, 314.6 pF at ss_0c
*     (1.08 V), 315.0 pF at ff_105c (1.32 V); series resistance at 1 GHz 6.4, 5.9 and 7.0 mohm.
.param decap_nf=32 decap_nx=5 decap_ny=20
.subckt decap VDD VSS
* MOS: one finger a copy, as Magic extracts it; 10 um fingers keep the poly's RC near 3 ps (rshg
* 20 ohm/sq, one end), L 1.5 um keeps the channel's near 9 ps at 1.2 V (84 % gate pitch fill at 2 um, 80 % here)
XMC VSS VDD VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m={decap_nf*decap_nx*decap_ny}
* MIM: one a tile over the MOS (Metal5 VSS plane, TopMetal1 VDD sheet), the tile's width less
* MIM.b's 0.6 um by its band between the VDD strips less MIM.c's 0.6 um a side (layout/decap.py checks both)
XCM VDD VSS cap_cmim w=59.56u l=10.53u m={decap_nx*decap_ny}
.ends decap
