* genpadrx_macro: the IP as drawn, the hard macro (layout/genpadrx.py, `make macro-layout`):
* the netlist that the macro's LVS compares the drawing with (signoff/genpadrx_macro.toml). The benches
* of signoff/genpadrx.toml simulate the top level ip/genpadrx.sp instead, with the ESD models (on-
* resistance, junction laws), the bus model and the line segments; none of those is a drawn device,
* so none is here: each model's two ends are one net of the drawing.
*   genpadrx          the macro: its wiring (below) and the six line-segment inductors, the kit's
*                     inductor2 (leads LA LB, and the substrate under it, VSS) with the geometry of
*                     models/inductors.sp (`make inductors`)
*   genpadrx_wiring   everything but the inductors, with their leads' nets as ports: the drawing
*                     without its inductors, which Magic extracts (the macro's own extraction, `make
*                     macro-netlist`, adds the inductors to it)
* Nets: the ladder nodes of each leg are PAD (T1), N2 (T2), N3 (T3) and RX (T4, the line end); the
* core's secondary ports GN, GP and GV are GATE, and GS is VDD (in ip/esd_ladder.sp each is joined
* through an on-resistance model); T4 is RX.
.subckt genpadrx PAD_P PAD_N OUT_P OUT_N VCM IREF TRIM2 TRIM1 TRIM0 VDD VSS
XW PAD_P PAD_N OUT_P OUT_N VCM IREF TRIM2 TRIM1 TRIM0 VDD VSS N2_P N3_P RX_P N2_N N3_N RX_N
+ genpadrx_wiring
XL1P PAD_P N2_P VSS inductor2 w={ind1_w} s={ind1_s} d={ind1_d} nr_r={ind1_n}
XL2P N2_P N3_P VSS inductor2 w={ind2_w} s={ind2_s} d={ind2_d} nr_r={ind2_n}
XL3P N3_P RX_P VSS inductor2 w={ind3_w} s={ind3_s} d={ind3_d} nr_r={ind3_n}
XL1N PAD_N N2_N VSS inductor2 w={ind1_w} s={ind1_s} d={ind1_d} nr_r={ind1_n}
XL2N N2_N N3_N VSS inductor2 w={ind2_w} s={ind2_s} d={ind2_d} nr_r={ind2_n}
XL3N N3_N RX_N VSS inductor2 w={ind3_w} s={ind3_s} d={ind3_d} nr_r={ind3_n}
.ends genpadrx

.subckt genpadrx_wiring PAD_P PAD_N OUT_P OUT_N VCM IREF TRIM2 TRIM1 TRIM0 VDD VSS
+ N2_P N3_P RX_P N2_N N3_N RX_N
* the two ladder cores, the N leg's drawn mirrored: T1 T2 T3 T4 RX GATE GN GP GS GV VDD VSS
XCP PAD_P N2_P N3_P RX_P RX_P GATE_P GATE_P GATE_P VDD GATE_P VDD VSS esd_ladder_core
XCN PAD_N N2_N N3_N RX_N RX_N GATE_N GATE_N GATE_N VDD GATE_N VDD VSS esd_ladder_core
XT RX_P RX_N VCM TRIM2 TRIM1 TRIM0 VDD VSS rx_term
XB GATE_P GATE_N OUT_P OUT_N TAIL VDD VSS cml_buffer
XM IREF TAIL VSS tail_mirror
XC VDD VSS rail_clamp
XD VDD VSS decap
.ends genpadrx_wiring
