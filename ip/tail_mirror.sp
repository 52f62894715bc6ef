* tail_mirror: 1:10 sg13_hv NMOS mirror, IREF 100 uA from the bench (into IREF from VDD) -> TAIL about
* 1.0 mA for cml_buffer. Thick oxide: TAIL is reached from the pads through the pair during a zap.
*
* The tail node sits at VCM - Vgs(pair), as low as 0.2 V at ss_0c (design-review R2). Two choices make
* the output follow IREF there:
* - wide devices: 640 um at L 2 um carry 1 mA at about 1.6 uA/um, near weak inversion, so the output
*   saturates by Vds of about 0.1 V; L 2 um keeps DIBL and output conductance low.
* - a level-shifted diode: the reference device's gate is on IREF and its drain 100 uA x 5 kohm = 0.5 V
*   lower, so both devices run at a similar Vds (0.3 to 0.45 V against a tail of 0.2 to 0.4 V); a plain
*   diode would hold the reference at Vds 0.8 to 1.0 V and, through DIBL, the output 6 to 10 % short.
* No loop, so nothing to settle but the gate node (about 7 pF on 2 mS: a few ns).
.subckt tail_mirror IREF TAIL VSS
* Level shift: 5 kohm rppd (w 1 um, 19 um: 260 x 19 + 35 ohm) carries only IREF.
XRS IREF NREF VSS rppd w=1u l=19u
* Reference: 64 um (eight 8 um fingers), L 2 um, at 100 uA.
XMR NREF IREF VSS VSS sg13_hv_nmos w=64u l=2u ng=8
* Output: ten copies of the reference (m = 10, the same layout unit) for 1:10. One shared mismatch draw
* is pessimistic for I_tail's spread and leaves the pair's offset untouched, so m is used, not ten
* instances.
XMT TAIL IREF VSS VSS sg13_hv_nmos w=64u l=2u ng=8 m=10
.ends tail_mirror
