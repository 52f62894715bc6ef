* rail_clamp: RC-triggered sg13_hv NMOS rail clamp, VDD to VSS, with an inverter driver and a hold.
* VDD -- R --+ RC +-- C -- VSS; the inverter (RC in, CG out) turns the big NMOS on while RC lags the
* rail; the hold NMOS (RC to VSS, gated by CG) keeps RC low while the clamp conducts (design-review R8).
* Every device sits across the rails, so every device is sg13_hv.
*
* Big device (char/clamp_ion.sp, char/clamp_ioff.sp, L 0.45 um, 10 um fingers):
*   ss 105 C, Vgs = Vds = 2.5 V: 0.265 mA/um, so 1.33 A needs W >= 5.0 mm;
*   ff 105 C, Vds = 1.32 V, Vgs = 0: 0.020 nA/um, so the 1.5 uA budget allows W <= 73 mm.
*   6.0 mm carries 1.33 A at about 2.25 V at ss_105c and leaks about 0.12 uA at ff_105c.
* Trigger: tau = R (C + inverter input), RC from 0 to 63 % with VDD held at 1.2 V: 0.35 us tt,
*   0.31 to 0.32 us ff bcs, 0.40 to 0.42 us wcs (R8 window: >= 160 ns at bcs, <= 500 ns at wcs).
* Inverter: one stage, NMOS-strong (3.75:1 in W): its trip is 0.43 to 0.49 VDD at 0.4 to 1.32 V and
*   0.33 to 0.37 VDD at 2.5 V. It is not 0.3 VDD at low VDD: that needs a PMOS 100 times weaker than
*   the NMOS, which cannot lift CG in an HBM rise. In a 1 us ramp the PMOS is below threshold while
*   VDD < 0.6 V and cannot lift the 20 pF gate; CG follows only its Cgd share (<= 0.25 V), and the
*   inverter flips back by VDD = 1.0 V. The ramp draws about C dV/dt (20 to 100 uA).
* Hold: sized by the release after a 10 ns power-up at ff, 0 C, wcs, where R times the hold's
*   conductance is largest. It then keeps the clamp on only while the rail is high: see the HBM note.
* HBM note (scratch deck, 1.33 A peak, 2 ns rise, 150 ns decay into VDD, unpowered): the rail is
*   1.95 V (tt) and 2.23 V (ss_105c) at 10 ns, 2.58 V for 0.2 ns at the start at ss_105c. CG stays
*   within 0.3 V of VDD to 0.24 us (tt) and 0.26 us (ss_105c, 0.16 us with bcs passives), then the
*   hold weakens with CG, RC creeps up and the rail rises late: 5.4 V tt, 5.5 V ss_105c, 7.7 V
*   ss_105c bcs. A CG-gated hold that lets go at 1.32 V cannot also hold through the decay: open.
.subckt rail_clamp VDD VSS
* R: rppd 1 um x 160 um, 159 squares x 260 ohm = 41.4 kohm (37 k bcs, 45 k wcs); 60 uA max at 2.5 V
XR1 VDD RC VSS rppd w=1u l=160u
* C: cmim 60 x 60 um, 5.4 pF; with the inverter NMOS's gate (about 3 pF) tau is about 0.36 us at tt
XC1 RC VSS cap_cmim w=60u l=60u
* Inverter PMOS: 400 um in 40 fingers; with RC at 0 it lifts CG (about 20 pF) within a few ns of a
* zap: the rail at 1.33 A settles near 2.23 V at ss_105c (2.58 V for 0.2 ns at the zap's start, 2.87 V
* with 200 um). A larger PMOS raises the trip ratio at 1.32 V and so makes a power-up latch likelier.
XMP CG RC VDD VDD sg13_hv_pmos w=400u l=0.45u ng=40
* Inverter NMOS: 1500 um in 75 fingers, 3.75 times the PMOS's width: pulls the trip below VDD / 2
* (0.43 to 0.49 VDD); holds CG at VSS when powered; its gate (about 3 pF) is part of the timing C
XMN CG RC VSS VSS sg13_hv_nmos w=1500u l=0.45u ng=75
* Hold: 1 um x 3 um, weak on purpose: at ff 0 C wcs the clamp still lets go after a 10 ns power-up
* to 1.6 V (1 um x 2 um lets go at 1.32 V only after 0.73 us; 1.2 um x 2 um latches)
XMH RC CG VSS VSS sg13_hv_nmos w=1u l=3u
* Clamp: 6.0 mm, L 0.45 um (the hv minimum), 600 fingers of 10 um: W_min 5.0 mm plus 20 %
XMC VDD CG VSS VSS sg13_hv_nmos w=6000u l=0.45u ng=600
.ends rail_clamp
