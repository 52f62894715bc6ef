* diode_ron: the on-resistance of one dual-diode section (or of a secondary diode), outside the
* drawn core. PSP's JUNCAP2 in the MOS cards is not an HBM-grade diode model, so the section's
* series resistance is taken from the kit's ESD diodes (sg13g2_esd.lib, rs over perimeter):
* about 330 ohm um for N+ in p-well and 480 ohm um for P+ in n-well of junction edge.
*   current A -> B (pad positive, into the P+/n-well diode to VDD) meets rp
*   current B -> A (pad negative, the N+/p-well diode from VSS) meets rn
* The conductance blends from 1/rn to 1/rp by tanh(V/vw) and the current is its integral,
*   I(V) = (gp+gn)/2 V + (gp-gn)/2 vw ln cosh(V/vw),
* so dI/dV = G(V) > 0 everywhere (smooth and monotonic: transients converge). ln cosh is written
* in its overflow-free form |x| + ln(1 + exp(-2|x|)) - ln 2. At small signal (V = 0) it is a
* resistor of 2 / (1/rn + 1/rp), a few ohm for the primaries.
.subckt diode_ron A B rn=2 rp=2 vw=20m
B1 A B I = { (1/rp + 1/rn)/2 } * v(A,B)
+        + { (1/rp - 1/rn)/2 * vw } * ( abs(v(A,B)/{vw}) + ln(1 + exp(-2*abs(v(A,B)/{vw}))) - ln(2) )
.ends diode_ron
