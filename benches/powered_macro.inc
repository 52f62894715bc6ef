* powered_macro.inc: the hard macro powered as its benches (macro_sparam, macro_prbs) share it: the cell
* genpadrx of signoff/genpadrx_macro.toml, which signoff supplies as the macro's own extraction (`make
* macro-netlist`: Magic's capacitance-only netlist of the drawing without its inductors, fingers merged,
* and the six kit inductor2 instances with the inductors' model on paper, models/inductor2.sp). So the
* pads, the inductors, the straps and the pins' wiring are the drawn ones: no pad fixture here, and none of
* ip/genpadrx.sp's models (bus, line segments, ESD on-resistance and junction laws), which are no drawn
* devices. As benches/powered_ip.inc: the supply is {vdd}; VCM at 0.8 V; IREF 100 uA from its own source
* at {vdd}; trim code 100; 20 fF on each output pin. Each bench adds its own drive on PAD_P and PAD_N.
Xdut PAD_P PAD_N OUT_P OUT_N VCM IREF TRIM2 TRIM1 TRIM0 VDD 0 genpadrx
Vdd VDD 0 {vdd}
Vcm VCM 0 0.8
Vref VREF 0 {vdd}
Iref VREF IREF 100u
Vt2 TRIM2 0 {vdd}
Vt1 TRIM1 0 0
Vt0 TRIM0 0 0
Cop OUT_P 0 20f
Con OUT_N 0 20f

* Hints for the operating point, as powered_ip.inc gives them, on the macro's top-level nets and its
* tail (the schematic's xdut.xw.tail: TAIL is a net of genpadrx_wiring, xw_tail in the macro's flat
* netlist, layout/macro_netlist.py).
.nodeset v(IREF)=0.85 v(xdut.xw.tail)=0.3 v(OUT_P)=0.92 v(OUT_N)=0.92
