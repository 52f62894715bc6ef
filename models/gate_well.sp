* gate_well: the junction of GATE's n-well to the substrate (design review D5), outside the drawn core.
* The VDD -> GATE string's second diode has GATE as its n-well (its cathode), so the well's junction to
* the p-substrate (VSS) hangs on the thin gate; a capacitance-only extraction of metal leaves it out.
* The kit models no plain n-well-to-substrate junction. Its nearest data is the outer junction of its
* isolation box, n-well and buried n-layer to the substrate (ddnwpsub in the kit's diodes.lib, at
* xd = 0), and this model keeps its split: two diodes carry the current and two carry the charge.
* Current, per um2 of well area: is 4.052e-18 A, high-injection knee ik 1.023e-9 A, series 5e5 ohm;
* per um of well edge: is 4.052e-18 + jsw 17.26e-18 A, ik 1.023e-9 A, series 1e4 ohm; n 1.01,
* xti 2.112. The series resistances are drawn here as resistors outside the diodes (7.16 kohm and
* 292 ohm for the drawn well): with the kit's subcircuit itself in place of this one, hbm zap 2 at tt
* stopped at its first steps ('timestep too small' at node vdd). With the knee and the resistances the
* well conducts only milliamperes forward in a negative zap, beside the secondary stage's N diode
* (esd_dn, GN), as the kit's data says; an earlier cut without them let the well take a share of the
* zap and lowered zap 2's gate stress (doc/failures.md). The kit's breakdowns (94.7 V area, 13.5 V
* edge) are left out: GATE stays within a few volts of the substrate in every bench.
* Charge: cj 70.13 aF/um2 (mj 0.3874, vj 0.3357 V), cjsw 471.3 aF/um (mjsw 0.2843, php 0.6372 V),
* and a fixed corner term of 14.4 x 389.8 aF (mjsw 0.3029, php 0.51 V), straight on the nodes. The
* kit gives these charge diodes a saturation current of 1e-25 A (per um2) at n = 1, which with no
* resistance behind it carries 90 A at 1.5 V forward (ngspice, this deck's own dc sweep); here their
* emission coefficient is 20, so that they carry charge and no current (under 1 nA at 2 V forward), and
* the current is the two current diodes' alone: 0.28 mA at 1 V forward, 3.4 mA at 2 V.
*   w, l: the drawn well's sides (ip/esd_ladder.sp, XNWG; layout/draw.py checks them against the well).
.subckt gate_well W SUB w=6.74u l=10.36u
.param a_um2={w*l/1p} p_um={2*(w+l)/1u}
* current: area and edge diodes, each behind its series resistance
DA SUB NA gate_well_area area={a_um2}
RA NA W {5e5/a_um2}
DE SUB NE gate_well_edge area={p_um}
RE NE W {1e4/p_um}
* charge: area and edge capacitance, and the corner term
DCA SUB W gate_well_cap_area area={a_um2}
DCE SUB W gate_well_cap_edge area={p_um}
DCC SUB W gate_well_cap_corner area=1
.model gate_well_area D (is=4.052e-18 n=1.01 ik=1.023e-9 xti=2.112 eg=1.12 tnom=27)
.model gate_well_edge D (is=21.312e-18 n=1.01 ik=1.023e-9 xti=2.112 eg=1.12 tnom=27)
.model gate_well_cap_area D (is=1e-25 n=20 cj0=70.13e-18 m=0.3874 vj=0.3357 tnom=27)
.model gate_well_cap_edge D (is=1e-25 n=20 cj0=471.3e-18 m=0.2843 vj=0.6372 tnom=27)
.model gate_well_cap_corner D (is=1e-25 n=20 cj0=5.613e-15 m=0.3029 vj=0.51 tnom=27)
.ends gate_well
