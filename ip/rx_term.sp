* rx_term: 2 x 50 ohm termination at the line end, centre tap on VCM, 3-bit trim on each side.
*
* Each side is a fixed rppd leg in parallel with three binary trim legs. A trim leg is an rppd in
* series with an sg13_lv PMOS switch whose source sits on VCM (0.8 V): with its gate pulled to VSS the
* switch sees Vgs = -0.8 V and conducts, with its gate at VDD (Vgs = +0.4 V) it is off. An NMOS with its
* source at 0.8 V and its gate at VDD = 1.08 V would never turn on. Each switch is sized for an
* on-resistance of about 27 % of its leg (design-review R4) and that resistance is folded into the leg:
* a small switch keeps the off-leg drain capacitance, which sits at the far end of the leg and
* conducts at 8 GHz, small. The switch wells are tied to VCM (no body effect, and their junctions sit on
* the AC ground). One sg13_hv inverter a bit drives both sides (TRIMk high -> gate low -> leg on).
* The inverter runs from VSS to VCM, not to VDD: an off switch's gate sits on its own source and well
* (Vgs = 0, off: the lv PMOS's Vth is about -0.4 V), an on switch's gate on VSS (Vgs = -0.8 V). So no
* switch gate is ever tied to VDD: in HBM zap 4 (-pad to VDD) VDD is the high rail and RX is pulled
* below VSS, and a gate held at VDD saw 3.15 V (tt) to 3.36 V (ss_105c bcs) to its drain on RX within
* the zap's first 10 ns; from VCM's side the unpowered inverter lets the gate follow the termination.
*
* Conductance steps are binary and uniform: G = 17.0 mS + code x 0.75 mS a side (tt, by design):
*   code  TRIM2..0   G (mS)   R a side (ohm)   vs code 100
*   0     000        17.00    58.8             +17.6 %
*   1     001        17.75    56.3             +12.7 %
*   2     010        18.50    54.1              +8.1 %
*   3     011        19.25    51.9              +3.9 %
*   4     100        20.00    50.0 (nominal)     0
*   5     101        20.75    48.2              -3.6 %
*   6     110        21.50    46.5              -7.0 %
*   7     111        22.25    44.9             -10.1 %
* The span covers the rppd sheet's +-10 % (bcs 234, wcs 286 ohm/sq) about code 100 with a step in hand.
* Simulated, one side, Re Z (ohm) at DC / at 8 GHz (Im Z at 8 GHz):
*   code   tt (1.2 V 27 C)         ss_0c (wcs)             ff_105c (bcs)
*   000    58.9 / 56.3 (-6.5)      64.1 / 60.7 (-7.6)      54.0 / 51.9 (-5.6)
*   100    50.0 / 49.2 (-2.7)      54.8 / 53.7 (-3.3)      45.4 / 44.8 (-2.2)
*   111    44.9 / 44.9 (-0.7)      49.5 / 49.4 (-1.0)      40.6 / 40.6 (-0.5)
*
* rppd: 260 ohm/sq plus 35 ohm um a head: R = 260 l/w + 70 um/w.
*
* Drawn by layout/rx_term.py (make layout CELLS=rx_term), sizes read from these lines: the two sides are
* one drawn half and its mirror image about the VCM spine, so their lines must stay equal. The layout
* draws no dummy devices (a dummy, if one is added, is shorted, all its terminals on one rail, so that
* LVS drops it). VDD is used by no device: it stays a port, labelled on a small Metal2 piece of its own
* in the layout, which LVS accepts as an unconnected port (signoff extract, netgen: circuits match).
.subckt rx_term INP INN VCM TRIM2 TRIM1 TRIM0 VDD VSS

* --- P side ---
* Fixed leg, 58.8 ohm (17.0 mS): w 10 um for current density and little head resistance (7 ohm).
XRP INP VCM VSS rppd w=10u l=2.0u
* TRIM0 leg, 1333 ohm total: 975 ohm rppd + 360 ohm switch (27 %), w 2 um (minimum for matching).
XRP0 INP NP0 VSS rppd w=2u l=7.2u
* Switch: 11 um at about 4.0 kohm um (tt, Vgs -0.8 V) = 360 ohm; two fingers share the drain.
XMP0 NP0 G0B VCM VCM sg13_lv_pmos w=11u l=0.13u ng=2
* TRIM1 leg, 667 ohm total: 487 ohm rppd + 180 ohm switch.
XRP1 INP NP1 VSS rppd w=2u l=3.48u
* Switch: 22 um = 180 ohm; four fingers.
XMP1 NP1 G1B VCM VCM sg13_lv_pmos w=22u l=0.13u ng=4
* TRIM2 leg, 333 ohm total: 243 ohm rppd + 90 ohm switch.
XRP2 INP NP2 VSS rppd w=2u l=1.6u
* Switch: 44 um = 90 ohm; eight fingers.
XMP2 NP2 G2B VCM VCM sg13_lv_pmos w=44u l=0.13u ng=8

* --- N side: the same legs ---
XRN INN VCM VSS rppd w=10u l=2.0u
XRN0 INN NN0 VSS rppd w=2u l=7.2u
XMN0 NN0 G0B VCM VCM sg13_lv_pmos w=11u l=0.13u ng=2
XRN1 INN NN1 VSS rppd w=2u l=3.48u
XMN1 NN1 G1B VCM VCM sg13_lv_pmos w=22u l=0.13u ng=4
XRN2 INN NN2 VSS rppd w=2u l=1.6u
XMN2 NN2 G2B VCM VCM sg13_lv_pmos w=44u l=0.13u ng=8

* --- Trim drivers: one sg13_hv inverter a bit, VCM to VSS (its gate sees TRIMk at VDD, so hv); a
* static load, minimum size. The PMOS pulls the gate up to VCM with Vgs = -0.8 V (TRIMk low), which
* only has to outrun the NMOS's off leakage (code 000 reads 60.6 ohm at 8 GHz at ss_0c, as with a
* VDD-high driver); with TRIMk high its Vgs is VDD - VCM = +0.28 to +0.52 V, off. Its n-well sits
* on VCM with its source. No device now uses the VDD pin; it stays for the Ports table's order.
XI0N G0B TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.45u
XI0P G0B TRIM0 VCM VCM sg13_hv_pmos w=2u l=0.45u
XI1N G1B TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.45u
XI1P G1B TRIM1 VCM VCM sg13_hv_pmos w=2u l=0.45u
XI2N G2B TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.45u
XI2P G2B TRIM2 VCM VCM sg13_hv_pmos w=2u l=0.45u
* No wire loads here: the cell is drawn (layout/rx_term.py), and the capacitance-only extraction of
* the drawing stands for its wiring, so the estimated wiring capacitors (CW*) left with the drawing.
.ends rx_term
