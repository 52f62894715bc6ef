* tail_mirror: 1:10 sg13_hv NMOS mirror, IREF 100 uA from the bench (into IREF from VDD) -> TAIL about
* 1.0 mA for cml_buffer. Thick oxide: TAIL is reached from the pads through the pair during a zap.
*
* The tail node sits at VCM - Vgs(pair): 0.24 V at ss_0c, 0.30 V at tt, 0.38 V at ff_105c (design-review
* R2). Two choices make the output follow IREF there:
* - wide devices: 640 um at L 2 um carry 1 mA at about 1.6 uA/um. PSP's vdss is still 0.23 V at ss_0c
*   (Vgs - Vth 0.27 V), so the output sits at the edge of saturation there; Vdsat <= 0.1 V would take
*   about seven times the width (4.5 mm), which the tail does not need given the next point.
* - a level-shifted diode: the reference device's gate is on IREF and its drain 100 uA x 5 kohm = 0.5 V
*   lower (0.36 to 0.37 V at tt and ss_0c), so both devices run at a similar Vds and see the same DIBL;
*   a plain diode holds the reference at Vds 0.8 to 1.0 V and leaves the output about 7 % short at
*   ss_0c. Result (benches/buffer.sp): I_tail 971 to 1013 uA over the four corners, within -3/+1.3 %.
*   A shorter or wider device lowers Vgs, and the fixed 0.5 V shift then leaves the reference too
*   little Vds: at L 1 um and 128 um a unit it drops to 0.10 to 0.18 V at ff 105 C and I_tail rises
*   7 to 30 %. So L 2 um and 64 um a unit are kept.
* No loop, so nothing to settle but the gate node (about 7 pF on 2 mS: a few ns).
* Layout (layout/tail_mirror.py, sizes read from the lines below): one row, the reference unit in the
* middle, half of the m output units on each side (common centroid along the row), and at each end of
* the row a dummy device (two fingers of the unit's width and length). The dummies have gate, drain and
* source on VSS, so LVS drops them, and they have no line here.
* Drawn and extracted (signoff run signoff/tail_mirror.toml, benches/tail_mirror.sp: IREF 100 uA, TAIL
* held at 0.30 V): I_tail 990.4 uA at tt, 989.1 at ss_0c, 996.9 at ff_105c; at 0.24 V 972.0 (ss_0c) and
* at 0.38 V 1012.6 uA (ff_105c).
.subckt tail_mirror IREF TAIL VSS
* Level shift: 5 kohm rppd (w 1 um, 19 um: 260 x 19 + 35 ohm) carries only IREF.
XRS IREF NREF VSS rppd w=1u l=19u
* Reference: 64 um (eight 8 um fingers), L 2 um, at 100 uA.
XMR NREF IREF VSS VSS sg13_hv_nmos w=64u l=2u ng=8
* Output: ten copies of the reference (m = 10, the same layout unit) for 1:10. One shared mismatch draw
* is pessimistic for I_tail's spread and leaves the pair's offset untouched, so m is used, not ten
* instances.
XMT TAIL IREF VSS VSS sg13_hv_nmos w=64u l=2u ng=8 m=10
* Wire loads: none here. The cell is drawn (layout/tail_mirror.py), and the capacitance-only extraction
* of the drawing stands for the wiring that estimated capacitors (CWI, CWR, CWT) stood for before.
.ends tail_mirror
