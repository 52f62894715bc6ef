* rail_clamp: RC-triggered sg13_hv NMOS rail clamp, VDD to VSS, with an inverter driver, a gate
* kick capacitor and a rail-level hold.
* VDD -- R --+ RC +-- C -- VSS; the inverter (RC in, CG out) turns the big NMOS on while RC lags the
* rail. A capacitor from VDD to CG turns the clamp on within the zap's edge. The hold (RC to VSS)
* keeps RC low only while the rail is above a detector threshold (2.0 to 2.35 V over the corners)
* and the clamp has fired; so in the HBM tail the clamp regulates the rail near that threshold until
* the 100 pF is drained, and after a power-up to 1.32 V the hold is too weak to beat R and the clamp
* lets go (design-review R8). Every device sits across the rails, so every device is sg13_hv.
*
* Big device (char/clamp_ion.sp, char/clamp_ioff.sp, L 0.45 um, 10 um fingers):
*   ss 105 C, Vgs = Vds = 2.5 V: 0.265 mA/um, so 1.33 A needs W >= 5.0 mm;
*   ff 105 C, Vds = 1.32 V, Vgs = 0: 0.020 nA/um, so the 1.5 uA budget allows W <= 73 mm.
*   10 mm: with an 80 x 80 um kick (below) the rail's peak at 1.33 A was 2.32 V with 6 mm and 2.26 V
*   with 10 mm at ss_105c (whole IP, zap 1, same ladder); the buffer's gate sits about 0.8 V above
*   the rail in zap 1 (hbm_vox). It leaks about 0.2 uA at ff_105c.
* Trigger: tau = R (C + inverter input), RC from 0 to 63 % with VDD held at 1.2 V: 0.35 us tt,
*   0.31 to 0.32 us ff bcs, 0.40 to 0.42 us wcs (R8 window: >= 160 ns at bcs, <= 500 ns at wcs).
* Inverter: one stage, NMOS-strong (12.5:1 in W since the PMOS went to 120 um; at 3.75:1 its trip was
*   0.43 to 0.49 VDD at 0.4 to 1.32 V and 0.33 to 0.37 VDD at 2.5 V, now somewhat lower). In a
*   1 us ramp the PMOS is below threshold while VDD < 0.6 V; CG follows its coupling share, which
*   the bleed resistor drains, and the inverter flips back by VDD = 1.0 V. The ramp draws under
*   0.1 mA (C dV/dt of the two capacitors).
* Kick: without it CG lags the zap's first 0.2 ns and the rail overshoots to 3.2 V at ss_105c
*   (0.2 ns, 2 ns HBM rise); with 15 pF from VDD to CG the first-ns peak is 2.15 V, about 0.13 V over
*   the plateau. A 1.5 pF/um2 MIM is used, not a wider PMOS: 1000 um of PMOS (6 mm clamp) only
*   brings the overshoot to 3.0 V.
* Hold: two hv NMOS in series, RC to VSS. One is gated by HG = VDD - |Vgs| of a diode-connected
*   PMOS, so it conducts only when VDD > |Vtp| + Vtn + overdrive; the other is gated by EN, a
*   PMOS-strong inverter on RC whose trip sits above the main inverter's, so EN stays at VDD while the
*   clamp regulates (RC near the main trip) and falls once RC is released: with EN low no hold
*   current and no detector current flows at DC. (The first cut gated the hold by CG: as the clamp
*   regulates, CG falls to near the clamp's Vth, the hold dies with it and the rail ran away late to
*   5.3 V tt, 5.5 V ss_105c; gating by EN removes that.)
*   Regulated rail in the HBM tail (hbm, zap 1, signoff run, all five blocks extracted): 2.02 V
*   ff_105c, 2.19 V tt, 2.19 V ss_105c, 2.32 V ss_0c, 2.34 V ss_105c_bcs (the first
*   cut, with XMD 4 um and the 400 um PMOS, on the schematic: 1.75 to 2.15 V).
*   Release margin (release_search, a bisection of 10 ns power-ups, clamp alone, same run): with XMD
*   4 um the first cut let go up to 1.45 V at ff_105c (design-review C2); with XMD 2 um it lets go up
*   to 1.64 V at ff_105c, 1.86 V ss_105c, 1.89 V tt, 1.95 V ss_105c_bcs, 2.03 V ss_0c (1.74 V at the
*   cross corner ff_0c_wcs, run until design review D2 dropped it) (XMD 1 um: 1.85 V at ff_105c, but the regulated rail at ss_105c_bcs rose to 2.68 V, hbm zap
*   1, schematic).
* Powered zap (design-review C1): with VDD on, RC sits at VDD, the inverter's 1500 um NMOS holds CG
*   down against the kick, and the first cut let the rail reach 3.60 V, the pad 5.10 V (zap_powered,
*   tt, zap 1). Two additions make it fire from any state: XRS, 40 ohm in the inverter NMOS's source,
*   so the kick's tens of mA lift CG at once even while XMN is on (rail 2.76 V, pad 4.30 V, tt); and
*   an edge trigger (CP, RP, XMT1, CT, RT, XMT) that pulls RC to VSS within about 0.5 ns of a rail
*   jump, after which the hold keeps the clamp on as after an unpowered zap. Neither draws DC current.
* Area: drawn by layout/draw.py, 222.0 x 131.0 um = 29082 um2 (make layout), within the 0.03 mm2
*   budget: the big device as 20 PCells of 50 fingers among ptap rows, the MIMs over it and the
*   trigger (doc/layout.md).
.subckt rail_clamp VDD VSS
* R: rppd 1 um x 160 um, 159 squares x 260 ohm = 41.4 kohm (37 k bcs, 45 k wcs); 60 uA max at 2.5 V
XR1 VDD RC VSS rppd w=1u l=160u
* C: cmim 60 x 60 um, 5.4 pF; with the inverter NMOS's gate (about 3 pF) tau is about 0.36 us at tt
XC1 RC VSS cap_cmim w=60u l=60u
* Inverter PMOS: 120 um in 6 fingers of 20 um (few fingers: each is a device in the extraction); with
* RC at 0 it holds CG at VDD through the zap's plateau.
* Not wider (design-review C3): its source is the rail, so it feeds the rail's moves into CG's 50 pF
* as a second integrator in the hold loop; 400 um rang the loop (clamp_loop 1 nF, tt, schematic:
* +7.8 mV back over the settled value 10 ns after the 0.8 to 0.2 A step, 2 excursions; 240 um: 1 at
* every corner, doc/failures.md). With the decoupling block's 315 pF on the rail beside the row's 1 nF
* (design review E1), 240 um rang again (3 excursions after the 0.8 to 0.2 A step, clamp_loop at tt,
* extracted); 160 um: 2 at four corners and 3 at ss_105c_bcs, 120 um: 2 at every corner (clamp_loop,
* every corner, extracted), with the regulated rail 0.04 V higher at tt (2.25 V at 0.4 A)
XMP CG RC VDD VDD sg13_hv_pmos w=120u l=0.45u ng=6
* Inverter NMOS: 1500 um in 75 fingers, 12.5 times the PMOS's width: pulls the trip below VDD / 2
* (0.43 to 0.49 VDD with the 400 um PMOS); holds CG at VSS when powered; its gate (about 3 pF) is
* part of the timing C
XMN CG RC NS VSS sg13_hv_nmos w=1500u l=0.45u ng=75
* XRS: rppd 30 um x 4.6 um, about 40 ohm in XMN's source (design-review C1): no DC current flows,
* and the ramp's uA do not move the trip; with VDD on, the kick's tens of mA lift CG by about 1 V at a
* zap's edge (20 ohm: rail 2.83 V, 40 ohm: 2.76 V, zap_powered tt zap 1). Rated 36 mA DC
XRS NS VSS VSS rppd w=30u l=4.6u
* Kick: two cmim of 70.7 x 70.7 um (the kit's MIM.g allows 5625 um2 a MIM), 15 pF VDD to CG, against
* about 35 pF of clamp gate: CG follows the zap's edge by about 0.3 of the rail at once (80 x 80 um
* leaves the rail 0.07 V higher at ss_105c)
XCC VDD CG cap_cmim w=70.7u l=70.7u m=2
* Bleed: rppd 1 um x 20 um, about 5.3 kohm CG to VSS: in a 1 us ramp the kick's 20 uA then lifts CG
* only 0.1 V (ramp peak 0.08 mA at ff_0c_wcs, a corner run until design review D2; 3.2 mA without it); 0.4 mA against the PMOS in a zap
XRB CG VSS VSS rppd w=1u l=20u
* Hold, enable side: 2 um x 1 um, gated by EN; sized with XMD (with XMD 4 um, 3 um and 6 um here
* latched at 1.40 V, ff_105c, first cut)
XME RC EN HS VSS sg13_hv_nmos w=2u l=1u
* Hold, detector side: 2 um x 1 um, gated by HG: at ff_105c it lets go up to 1.64 V (release_search,
* extracted; 4 um: 1.45 V), below the (VDD - RC) / R that R supplies at the enable's trip
XMD HS HG VSS VSS sg13_hv_nmos w=2u l=1u
* Detector diode: 1 um x 1 um PMOS, HG one |Vgs| below VDD at the pull-down's current
XPD HG HG VDD VDD sg13_hv_pmos w=1u l=1u
* Detector pull-down: 0.5 um x 20 um, a fraction of a uA when on; gated by EN, so no current at DC
XND HG EN VSS VSS sg13_hv_nmos w=0.5u l=20u
* Enable inverter PMOS: 4 um x 0.45 um, strong against XNE so EN stays high with RC at the main
* inverter's trip (the clamp regulating in the HBM tail)
XPE EN RC VDD VDD sg13_hv_pmos w=4u l=0.45u
* Enable inverter NMOS: 0.5 um x 4 um, weak: sets EN's trip above the main inverter's
XNE EN RC VSS VSS sg13_hv_nmos w=0.5u l=4u
* Edge trigger (design-review C1): with VDD on, RC sits at VDD and a zap's edge cannot pull it below
* the inverter's trip. P follows VDD through RP (tau 20 ns) and is held by CP, so a rail that jumps
* by more than |Vtp| within a few ns turns XMT1 on whatever state RC is in; it lifts TG and XMT pulls
* RC to VSS; the hold then takes over as after an unpowered zap. A 1 us ramp leaves VDD - P at
* 30 mV; at DC no current flows (P at VDD, TG at VSS).
* CP: cmim 26 x 26 um, 1.0 pF, holds P (XMT1's gate, about 30 fF) through the edge
XCP P VSS cap_cmim w=26u l=26u
* RP: rppd 1 um x 77 um, 20 kohm (18 k bcs, 22 k wcs): tau 20 ns with CP
XRP VDD P VSS rppd w=1u l=77u
* XMT1: 20 um PMOS, gate P: a few mA into TG (XMT's gate, about 0.8 pF) once the rail is |Vtp| up
XMT1 TG P VDD VDD sg13_hv_pmos w=20u l=0.45u ng=2
* RT: rppd 1 um x 190 um, about 50 kohm TG to VSS: TG falls in about 20 ns once P has caught up
XRT TG VSS VSS rppd w=1u l=190u
* CT: cmim 26 x 26 um, 1.0 pF VDD to TG: lifts TG with the rail's first volt, before XMT1 conducts;
* in a 1 us ramp it lifts TG by RT CT dV/dt, about 70 mV
XCT VDD TG cap_cmim w=26u l=26u
* XMT: 400 um NMOS, RC to VSS: slews RC's 8 pF by 1.5 V in about 0.4 ns (RC 1.43 V to 0.25 V
* from 0.24 to 0.64 ns, zap_powered tt zap 1)
XMT RC TG VSS VSS sg13_hv_nmos w=400u l=0.45u ng=20
* Clamp: 10 mm, L 0.45 um (the hv minimum), 1000 fingers of 10 um (20 um fingers, half the extracted
* devices, slowed the gate: the hold loop rang once more, clamp_loop 1 nF at tt, doc/failures.md):
* W_min 5.0 mm doubled, for the plateau at 1.33 A (hbm_vrail, hbm_vox) and the kick's load
XMC VDD CG VSS VSS sg13_hv_nmos w=10000u l=0.45u ng=1000
.ends rail_clamp
