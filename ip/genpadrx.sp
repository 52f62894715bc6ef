* genpadrx: the receive pad front end, top level (.included by the decks; not a drawn cell).
* Per leg a four-node distributed ESD ladder that is also a 50 ohm artificial line, with the
* secondary stage at the thin gate; a trimmed 100 ohm termination with its centre tap on VCM; a
* resistor-loaded CML buffer and its tail mirror; one RC rail clamp for the pair of pads.
.include esd_ladder.sp
.include ../models/bus.sp

.subckt genpadrx PAD_P PAD_N OUT_P OUT_N VCM IREF TRIM2 TRIM1 TRIM0 VDD VSS
* The supply straps from the VDD and VSS pads to each ladder core, the clamp's node and the decoupling
* block (models/bus.sp, from the drawn macro, doc/floorplan.md): each block sits on its own local rails.
XBUS VDD VSS VDDC VSSC VDDP VSSP VDDN VSSN VDDD bus
* P leg and N leg: the same cell (the N leg is drawn mirrored), each behind its own pad.
XLP PAD_P RX_P GATE_P VDDP VSSP esd_ladder
XLN PAD_N RX_N GATE_N VDDN VSSN esd_ladder
* 2 x 50 ohm to the centre tap at the line end; trim code on TRIM2..0 (100 nominal).
XT RX_P RX_N VCM TRIM2 TRIM1 TRIM0 VDDC VSSC rx_term
* The buffer sees the gates behind the secondary stage's Rs.
XB GATE_P GATE_N OUT_P OUT_N TAIL VDDC VSSC cml_buffer
* 1:10 from the bench's 100 uA reference.
XM IREF TAIL VSSC tail_mirror
* One rail clamp across VDD and VSS for both legs, behind the straps' midpoint.
XC VDDC VSSC rail_clamp
* The local decoupling beside the clamp (design review E1): in a charged-device discharge the rail
* takes the pad's current on this capacitance first, while the clamp's gate is still rising. Its VDD
* reaches the clamp's node through the drawn riser (models/bus.sp, RVD); its VSS strap is the clamp's.
XD VDDD VSSC decap
.ends genpadrx
