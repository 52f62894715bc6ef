* esd_junction: the high-current forward law of the ladder's drawn junctions, outside the drawn core.
* The MOS cards give each drain junction its capacitance and leakage, but not an HBM-grade forward
* law: PSP's JUNCAP2 turns linear above IMAX (2.0 mA hv NMOS, 2.45 mA hv PMOS, per instance) and the
* card's RF body network (rjundo = 5000 ohm x L / W, rwello = 0.002 ng / W) puts about 4 kohm um
* in series (char/junction_iv.sp: 100 um drops 4.6 to 6.3 V at 100 mA and 14 to 16 V at 1.33 A).
* The kit's ESD diodes (sg13g2_esd.lib, diodevss_2kv and diodevdd_2kv: 35 um2, 58.08 um of
* perimeter) are its data for the same N+/p-well and P+/n-well junctions at HBM current; their
* saturation current, ideality and high-injection knee are taken here per um of junction edge, with
* no capacitance (the MOS card keeps it) and no series resistance (the diode_ron models hold it,
* 330 and 480 ohm um). Each model sits beside the junction that it stands for, at the core's port.
*   esd_dn: N+/p-well, anode VSS (p-well), cathode K (the port); w = the NMOS's junction edge.
*   esd_dp: P+/n-well, anode A (the port), cathode VDD (n-well); w = the PMOS's junction edge;
*           nser diodes in series (a string) share one model with nser times the ideality
*           (and nser times eg and xti, so that its saturation current keeps its temperature law).
* diodevss_mod: is 9.017e-19 A x 35 = 3.16e-17 A on 58.08 um: 5.43e-19 A/um; n 1.03;
*               ikf 0.1754 mA x 35 = 6.14 mA: 0.106 mA/um; eg 1.17, xti 3.
* diodevdd_mod: is 4.911e-19 A x 35 = 1.72e-17 A: 2.96e-19 A/um; n 1.04;
*               ikf 10 mA x 35 = 0.35 A: 6.03 mA/um; eg 1.11, xti 4.
* esd_k: the junctions' strength against this model (ip/esd_ladder.sp scales each junction's Ron by
* 1/esd_k and its forward law's edge by esd_k). 1 here; the HBM bench's degraded-junction rows set 0.5
* (the pending row hbm_junction_model: how much model error the protection tolerates).
.param esd_k=1
.subckt esd_dn K VSS w=10u
D1 VSS K esd_dn_law area={w/1u}
.model esd_dn_law D (is=5.43e-19 n=1.03 ikf=0.106m cj0=0 rs=0 eg=1.17 xti=3 tnom=27)
.ends esd_dn

.subckt esd_dp A VDD w=10u nser=1
D1 A VDD esd_dp_law area={w/1u}
.model esd_dp_law D (is=2.96e-19 n={1.04*nser} ikf=6.03m cj0=0 rs=0 eg={1.11*nser} xti={4*nser} tnom=27)
.ends esd_dp
