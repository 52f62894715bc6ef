* rail_clamp: RC-triggered sg13_hv NMOS rail clamp, VDD to VSS, with an inverter driver, a gate
* kick capacitor and a rail-level hold.
* VDD -- R --+ RC +-- C -- VSS; the inverter (RC in, CG out) turns the big NMOS on while RC lags the
* rail. A capacitor from VDD to CG turns the clamp on within the zap's edge. The hold (RC to VSS)
* keeps RC low only while the rail is above a detector threshold (1.75 to 2.15 V over the corners)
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
* Inverter: one stage, NMOS-strong (3.75:1 in W): its trip is 0.43 to 0.49 VDD at 0.4 to 1.32 V and
*   0.33 to 0.37 VDD at 2.5 V. In a 1 us ramp the PMOS is below threshold while VDD < 0.6 V; CG
*   follows its coupling share, which the bleed resistor drains, and the inverter flips back by
*   VDD = 1.0 V. The ramp draws under 0.1 mA (C dV/dt of the two capacitors).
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
*   Regulated rail in the HBM tail (whole IP, zap 1): 1.75 V ff_105c, 1.87 V ff_0c_wcs, 2.0 V tt,
*   1.96 V ss_105c, 2.04 V ss_105c_bcs, 2.15 V ss_0c.
*   Release margin (10 ns power-up, clamp alone, ff_105c, where the hold is strongest against R):
*   lets go up to 1.45 V, latches at 1.50 V; twice the hold (3 um and 6 um) latches at 1.40 V.
* Area estimate: big device about 0.014 mm2 (1000 fingers at about 1.4 um pitch, 10 um tall); the two
*   MIMs (1.36e4 um2) sit above it in the top metals; the rest is small: within the 0.03 mm2 budget.
.subckt rail_clamp VDD VSS
* R: rppd 1 um x 160 um, 159 squares x 260 ohm = 41.4 kohm (37 k bcs, 45 k wcs); 60 uA max at 2.5 V
XR1 VDD RC VSS rppd w=1u l=160u
* C: cmim 60 x 60 um, 5.4 pF; with the inverter NMOS's gate (about 3 pF) tau is about 0.36 us at tt
XC1 RC VSS cap_cmim w=60u l=60u
* Inverter PMOS: 400 um in 40 fingers; with RC at 0 it holds CG at VDD through the zap's plateau
XMP CG RC VDD VDD sg13_hv_pmos w=400u l=0.45u ng=40
* Inverter NMOS: 1500 um in 75 fingers, 3.75 times the PMOS's width: pulls the trip below VDD / 2
* (0.43 to 0.49 VDD); holds CG at VSS when powered; its gate (about 3 pF) is part of the timing C
XMN CG RC VSS VSS sg13_hv_nmos w=1500u l=0.45u ng=75
* Kick: cmim 100 x 100 um, 15 pF VDD to CG, against about 35 pF of clamp gate: CG follows the zap's
* edge by about 0.3 of the rail at once (80 x 80 um leaves the rail 0.07 V higher at ss_105c)
XCC VDD CG cap_cmim w=100u l=100u
* Bleed: rppd 1 um x 20 um, about 5.3 kohm CG to VSS: in a 1 us ramp the kick's 20 uA then lifts CG
* only 0.1 V (ramp peak 0.08 mA at ff_0c_wcs; 3.2 mA without it); 0.4 mA against the PMOS in a zap
XRB CG VSS VSS rppd w=1u l=20u
* Hold, enable side: 2 um x 1 um, gated by EN; sized with XMD (3 um and 6 um latch at 1.40 V, ff_105c)
XME RC EN HS VSS sg13_hv_nmos w=2u l=1u
* Hold, detector side: 4 um x 1 um, gated by HG: 30 uA at the regulated rail, a few uA at 1.32 V
* at ff_105c, below the (VDD - RC) / R that R supplies at the enable's trip
XMD HS HG VSS VSS sg13_hv_nmos w=4u l=1u
* Detector diode: 1 um x 1 um PMOS, HG one |Vgs| below VDD at the pull-down's current
XPD HG HG VDD VDD sg13_hv_pmos w=1u l=1u
* Detector pull-down: 0.5 um x 20 um, a fraction of a uA when on; gated by EN, so no current at DC
XND HG EN VSS VSS sg13_hv_nmos w=0.5u l=20u
* Enable inverter PMOS: 4 um x 0.45 um, strong against XNE so EN stays high with RC at the main
* inverter's trip (the clamp regulating in the HBM tail)
XPE EN RC VDD VDD sg13_hv_pmos w=4u l=0.45u
* Enable inverter NMOS: 0.5 um x 4 um, weak: sets EN's trip above the main inverter's
XNE EN RC VSS VSS sg13_hv_nmos w=0.5u l=4u
* Clamp: 10 mm, L 0.45 um (the hv minimum), 1000 fingers of 10 um: W_min 5.0 mm doubled, for the
* plateau at 1.33 A (hbm_vrail, hbm_vox) and the kick's load
XMC VDD CG VSS VSS sg13_hv_nmos w=10000u l=0.45u ng=1000
.ends rail_clamp
