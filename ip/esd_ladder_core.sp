* esd_ladder_core: the drawn core of one leg's distributed ESD ladder and its secondary stage.
* Four dual-diode sections; at each Tk (the junction side of section k, behind its Ron model):
*   - a gate-grounded sg13_hv_nmos, drain = Tk, gate = source = bulk = VSS: its N+/p-well drain
*     junction is the diode from VSS to the pad (pad negative);
*   - a gate-tied sg13_hv_pmos, drain = Tk, gate = source = bulk = VDD: its P+/n-well drain
*     junction is the diode from the pad to VDD (pad positive).
* Widths are total device widths from models/ladder_values.sp (lad_wn1..4, lad_wp1..4), split in
* the fewest even number of fingers of at most 20 um (shared drains), as layout/draw.py draws each
* device: one slot whose tie ring lies on its rail, so every ring's HBM path is short.
* Minimum L (0.45 um N, 0.40 um P):
* the devices never switch, a short gate keeps the cell small and PSP's junction resistance
* (5000 ohm x L / W in the kit's card) low; off leakage at ff 105 C is 19 pA/um (N at 0.8 V) and
* 27 pA/um (P at 0.52 V): about 30 nA a leg at the widths the sizing tool now sets (563 um N, 803 um P).
* Secondary stage at the thin gate:
*   - Rs, rppd RX -> GATE, about 75 ohm: with the small diodes it divides the residual pad
*     voltage away from the gate;
*   - a small dual diode whose NMOS drain is GN and PMOS drain is GP (Ron models GATE->GN, GATE->GP
*     in the level above);
*   - a string of two P+/n-well diodes from GS (anode; Ron model from VDD in the level above) to
*     GATE (cathode): GATE cannot fall more than two diode drops below VDD (zap 4, review R7).
*     Each is an sg13_hv_pmos with source and drain both on the anode (P+) and gate and bulk on
*     its own n-well (the cathode): with drain = source no channel current can flow in either
*     direction, and with gate = bulk the gate sits in depletion, adding little capacitance. A PMOS
*     whose gate, source and bulk tie to its n-well and whose drain is the anode is a diode-connected
*     transistor instead: its channel conducts at 0.26 V a device (0.8 uA a leg at ff 105 C).
*   - a string of two P+/n-well diodes from GV (anode; Ron model from GATE in the level above) to
*     VSS (the last n-well on VSS), built the same way: GATE cannot rise more than two diode drops
*     above VSS. In zap 1 (+pad to VSS) the dual diode alone holds GATE one drop above a rail that
*     is 2 to 3 V up, and the pair's gate-to-bulk (VSS) reached 3.5 V (tt) to 4.0 V (ss_105c bcs).
* Junction areas and perimeters: the kit's MOS subcircuits compute as/ad/ps/pd from w, ng when
* as = 0 (sg13g2_moshv_mod.lib), so every drain diode here has area and perimeter.
.subckt esd_ladder_core T1 T2 T3 T4 RX GATE GN GP GS GV VDD VSS
* section 1, pad side: the largest section, 69 % of the edge (the tool's --rl-min, design review E1): a
* charged-device discharge enters here within 100 ps, so its on-resistance sets the pad's drop (CDM
* vrev 6.90 V at 69 % against 8.72 V at 35 %, tt, without the decoupling block: CDM attempt 4); the most
* that keeps the return loss to 8 GHz at 11.5 dB or more at the worst corner (12.02 dB at ss_105c)
XN1 T1 VSS VSS VSS sg13_hv_nmos w={lad_wn1} l=0.45u ng={2*max(1,ceil(lad_wn1/40u))}
XP1 T1 VDD VDD VDD sg13_hv_pmos w={lad_wp1} l=0.40u ng={2*max(1,ceil(lad_wp1/40u))}
* sections 2 and 3: the line's middle nodes
XN2 T2 VSS VSS VSS sg13_hv_nmos w={lad_wn2} l=0.45u ng={2*max(1,ceil(lad_wn2/40u))}
XP2 T2 VDD VDD VDD sg13_hv_pmos w={lad_wp2} l=0.40u ng={2*max(1,ceil(lad_wp2/40u))}
XN3 T3 VSS VSS VSS sg13_hv_nmos w={lad_wn3} l=0.45u ng={2*max(1,ceil(lad_wn3/40u))}
XP3 T3 VDD VDD VDD sg13_hv_pmos w={lad_wp3} l=0.40u ng={2*max(1,ceil(lad_wp3/40u))}
* section 4, line end (RX): its share, with the gate's capacitance behind Rs absorbed here, set by the
* sizing tool (sections 2 to 4 hold the rest, each at least 8 % of the edge, the tool's --tk-min)
XN4 T4 VSS VSS VSS sg13_hv_nmos w={lad_wn4} l=0.45u ng={2*max(1,ceil(lad_wn4/40u))}
XP4 T4 VDD VDD VDD sg13_hv_pmos w={lad_wp4} l=0.40u ng={2*max(1,ceil(lad_wp4/40u))}
* Rs: 4 um wide (>= 2 um; tens of mA in a zap), l = 0.9 um for about 76 ohm (260 ohm/sq plus 35 ohm um a head)
XRS RX GATE VSS rppd w=4u l=0.9u
* secondary dual diode: N 10 um, P 20 um (the P side takes zaps 1 and 3, where the gate rides on a
* rail already 2 V up: 20 um keeps GATE - VSS near 3 V); 4 to 7 fF on the gate; tens of mA
* through Rs
XNS GN VSS VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
XPS GP VDD VDD VDD sg13_hv_pmos w=20u l=0.40u ng=4
* two-diode string GS -> GATE: source = drain = anode, gate = bulk = n-well (cathode), so only the
* junctions conduct. w 10 um in 2 fingers: 20 um of P+ edge (both sides of each finger), as the Ron
* and forward-law models in esd_ladder.sp assume; 10 um of edge let VDD - GATE reach 3.06 V in zap 4
* at ss_105c bcs, 20 um holds 2.66 V. In use it sits 0.52 V forward (VDD 1.32 V, gate at 0.8 V):
* 0.2 nA a leg at ff 105 C; 5 fF on the gate at 8 GHz (tt)
XPD1 GS MID GS MID sg13_hv_pmos w=10u l=0.40u ng=2
XPD2 MID GATE MID GATE sg13_hv_pmos w=10u l=0.40u ng=2
* two-diode string GV -> VSS, the same devices: 20 um of P+ edge holds the pair's gate to 2.66 V
* above VSS in zap 1 at ss_105c bcs (10 um: 3.05 V) while the rail peaks at 3.1 V. In use it sits
* 0.8 V forward: 8 nA a leg at ff 105 C (16 nA at 0.85 V); 11 fF on the gate at 8 GHz (tt)
XPV1 GV MV GV MV sg13_hv_pmos w=10u l=0.40u ng=2
XPV2 MV VSS MV VSS sg13_hv_pmos w=10u l=0.40u ng=2
.ends esd_ladder_core
