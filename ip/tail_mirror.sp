* tail_mirror: 1:15 sg13_hv NMOS mirror, IREF 100 uA from the bench (into IREF from VDD) -> TAIL about
* 1.5 mA for cml_buffer. Thick oxide: TAIL is reached from the pads through the pair during a zap.
*
* The tail node sits at VCM - Vgs(pair): 0.20 V at ss_0c, 0.26 V at tt, 0.34 V at ff_105c at 1.5 mA
* (0.24, 0.30 and 0.38 V at the first cut's 1.0 mA) (design-review R2). Two choices make the output
* follow IREF there (argued at 1.0 mA; the unit is unchanged at 1.5 mA, only its count):
* - wide devices: 640 um at L 2 um carry 1 mA at about 1.6 uA/um. PSP's vdss is still 0.23 V at ss_0c
*   (Vgs - Vth 0.27 V), so the output sits at the edge of saturation there; Vdsat <= 0.1 V would take
*   about seven times the width (4.5 mm), which the tail does not need given the next point.
* - a level-shifted diode: the reference device's gate is on IREF and its drain 100 uA x 5 kohm = 0.5 V
*   lower (0.36 to 0.37 V at tt and ss_0c), so both devices run at a similar Vds and see the same DIBL;
*   a plain diode holds the reference at Vds 0.8 to 1.0 V and leaves the output about 7 % short at
*   ss_0c. Result (benches/buffer.sp, signoff run, all five blocks extracted, 1:15): I_tail 1423 uA
*   (ss_0c) to 1509 uA (ff_105c) over the five corners, 1470 uA at tt, within -5.1/+0.6 % of 15 IREF.
*   A shorter or wider device lowers Vgs, and the fixed 0.5 V shift then leaves the reference too
*   little Vds: at L 1 um and 128 um a unit it drops to 0.10 to 0.18 V at ff 105 C and I_tail rises
*   7 to 30 %. So L 2 um and 64 um a unit are kept.
* No loop, so nothing to settle but the gate node (about 7 pF on 2 mS: a few ns).
* Layout (layout/tail_mirror.py, sizes read from the lines below): every finger (w/ng by l) in a
* two-dimensional array of rows, each row one continuous diffusion: two dummy fingers, output fingers,
* XMR's ng/rows fingers at the row's centre, output fingers, two dummy fingers. XMR's fingers are so
* split evenly over the rows (LVS merges parallel fingers and compares total width). The number of rows
* is the divisor of ng/2 nearest a square outline: today four rows of 36 fingers (2 + 14 + 2 + 16 + 2
* and 2 + 16 + 2 + 14 + 2 alternating), 89.1 x 44.4 um, with the reference on the outputs' centroid in
* x and y. The rows go in mirrored pairs about a shared gate channel (one IREF line, joined from pair to
* pair by a Metal2 column), with a p+ tie strip between pairs and a p+ ring around; TAIL on Metal2
* bands, Metal3 straps and a Metal3 bar; NREF on its own Metal3 line up to XRS, above the array. The
* dummies have gate, drain and source on VSS, so LVS drops them, and they have no line here.
.subckt tail_mirror IREF TAIL VSS
* Level shift: 5 kohm rppd (w 1 um, 19 um: 260 x 19 + 35 ohm) carries only IREF.
XRS IREF NREF VSS rppd w=1u l=19u
* Reference: 64 um (eight 8 um fingers), L 2 um, at 100 uA.
XMR NREF IREF VSS VSS sg13_hv_nmos w=64u l=2u ng=8
* Output: fifteen copies of the reference (m = 15, the same layout unit) for 1:15: 1.5 mA, which buys
* the eye's margin (design review D4; ip/cml_buffer.sp, Gain). One shared mismatch draw is pessimistic
* for I_tail's spread and leaves the pair's offset untouched, so m is used, not fifteen instances.
XMT TAIL IREF VSS VSS sg13_hv_nmos w=64u l=2u ng=8 m=15
* Wire loads: none here. The cell is drawn (layout/tail_mirror.py), and the capacitance-only extraction
* of the drawing stands for the wiring that estimated capacitors (CWI, CWR, CWT) stood for before.
.ends tail_mirror
