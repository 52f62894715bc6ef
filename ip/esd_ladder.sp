* esd_ladder: one leg's distributed ESD ladder, the level above the drawn core. The pad node is
* the first ladder node; the core's Tk are the junction sides of the sections, each behind a Ron
* model; three lumped line segments join the ladder nodes PAD, N2, N3 and RX. The pad's own
* capacitance is the bench's fixture (models/pad.sp), not part of this cell.
.include ../models/line_segment.sp
.include ../models/diode_ron.sp
.include ../models/esd_junction.sp
.include ../models/ladder_values.sp
.include ../models/tap_wire.sp
.include ../models/gate_well.sp

.subckt esd_ladder PAD RX GATE VDD VSS
XCORE T1 T2 T3 T4 RX GATE GN GP GS GV VDD VSS esd_ladder_core
* the artificial line: PAD -> N2 -> N3 -> RX, L from the sizing tool, Q = 10 at 8 GHz
XL1 PAD N2 line_segment l={lad_l1}
XL2 N2 N3 line_segment l={lad_l2}
XL3 N3 RX line_segment l={lad_l3}
* links from each ladder node to the core's tap (models/tap_wire.sp): the pad's is the longest
* (pad edge, first segment and T1), 30 um; the others join a segment's end to its tap, 20 um
XW1 PAD VSS tap_wire l=30u w=10u
XW2 N2 VSS tap_wire l=20u w=10u
XW3 N3 VSS tap_wire l=20u w=10u
XW4 RX VSS tap_wire l=20u w=10u
* Every junction model below is scaled by esd_k (models/esd_junction.sp: 1 as modelled): the on-
* resistance divided by it and the forward law's edge multiplied by it, so that each junction carries
* esd_k times its modelled current at any voltage. The HBM bench's degraded-junction rows set 0.5
* (twice the resistance); no other bench changes it.
* section on-resistances: 330 ohm um over the NMOS edge, 480 ohm um over the PMOS edge
XR1 PAD T1 diode_ron rn={330e-6/lad_wn1/esd_k} rp={480e-6/lad_wp1/esd_k}
XR2 N2 T2 diode_ron rn={330e-6/lad_wn2/esd_k} rp={480e-6/lad_wp2/esd_k}
XR3 N3 T3 diode_ron rn={330e-6/lad_wn3/esd_k} rp={480e-6/lad_wp3/esd_k}
XR4 RX T4 diode_ron rn={330e-6/lad_wn4/esd_k} rp={480e-6/lad_wp4/esd_k}
* each section junction's high-current forward law, from the kit's ESD diode data (models/esd_junction.sp)
XJN1 T1 VSS esd_dn w={lad_wn1*esd_k}
XJP1 T1 VDD esd_dp w={lad_wp1*esd_k}
XJN2 T2 VSS esd_dn w={lad_wn2*esd_k}
XJP2 T2 VDD esd_dp w={lad_wp2*esd_k}
XJN3 T3 VSS esd_dn w={lad_wn3*esd_k}
XJP3 T3 VDD esd_dp w={lad_wp3*esd_k}
XJN4 T4 VSS esd_dn w={lad_wn4*esd_k}
XJP4 T4 VDD esd_dp w={lad_wp4*esd_k}
* secondary diodes (N 10 um, P 20 um in the core): GATE -> GN meets the N diode, GATE -> GP the P diode
XRGN GATE GN diode_ron rn={330e-6/10e-6/esd_k} rp={330e-6/10e-6/esd_k}
XRGP GATE GP diode_ron rn={480e-6/20e-6/esd_k} rp={480e-6/20e-6/esd_k}
* the string VDD -> GS -> GATE conducts A -> B only; two P+ diodes of 20 um edge in series
XRGS VDD GS diode_ron rn={2*480e-6/20e-6/esd_k} rp={2*480e-6/20e-6/esd_k}
* the string GATE -> GV -> VSS, the same: two P+ diodes of 20 um edge in series
XRGV GATE GV diode_ron rn={2*480e-6/20e-6/esd_k} rp={2*480e-6/20e-6/esd_k}
* and their high-current forward laws, as for the sections
XJNS GN VSS esd_dn w={10u*esd_k}
XJPS GP VDD esd_dp w={20u*esd_k}
XJS GS GATE esd_dp w={20u*esd_k} nser=2
XJV GV VSS esd_dp w={20u*esd_k} nser=2
* GATE's n-well (design review D5): the VDD -> GATE string's second diode has GATE as its n-well, whose
* junction to the substrate is capacitance on the thin gate that the core's capacitance-only extraction
* of metal leaves out. The drawn well is 6.74 x 10.36 um (69.8 um2, 34.2 um of edge; layout/draw.py
* checks this line against it), modelled from the kit's nearest junction data (models/gate_well.sp;
* char/gate_well_cap.sp: 20.1 fF at 0.8 V reverse, 26.6 fF at zero bias, tt).
XNWG GATE VSS gate_well w=6.74u l=10.36u
.ends esd_ladder
