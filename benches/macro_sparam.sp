macro_sparam: the hard macro's differential return loss at its drawn pads, 0.1 to 8 GHz
* The sparam bench's return loss (benches/sparam.sp) on the macro alone: the cell genpadrx of
* signoff/genpadrx_macro.toml, which signoff supplies as the macro's own extraction (`make
* macro-netlist`: Magic's capacitance-only netlist of the drawing without its inductors, fingers merged,
* and the six kit inductor2 instances with the inductors' model on paper, models/inductor2.sp). So the
* pads, the inductors and the straps are the drawn ones: no pad fixture here, and none of ip/genpadrx.sp's
* models (bus, line segments, ESD on-resistance and junction laws), which are no drawn devices.
* Ports at the 0.8 V common mode (design-review R3: ports default to dc 0, which would bias the pads at
* 0.39 V and turn the pair off); Sdd11 = (S11 - S12 - S21 + S22)/2. As benches/powered_ip.inc: the
* supply is {vdd}; VCM at 0.8 V; IREF 100 uA from its own source at {vdd}; trim code 100; 20 fF on
* each output.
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

* RF ports at the common mode, each a 50 ohm source.
V1 PAD_P 0 dc 0.8 ac 1 portnum 1 z0 50
V2 PAD_N 0 dc 0.8 ac 1 portnum 2 z0 50

* Hints for the operating point, as powered_ip.inc gives them, on the macro's top-level nets and its
* tail (TAIL is a net of genpadrx_wiring itself, so it keeps its name in Magic's flat netlist).
.nodeset v(IREF)=0.85 v(xdut.xw.tail)=0.3 v(OUT_P)=0.92 v(OUT_N)=0.92

.control
set noaskquit
* the operating point that the match is taken at: each input transistor's share of VDD's current (IREF
* has its own source), as the sparam bench prints it; no row judges it here
op
let id_pair = -i(vdd) / 2 * 1e6
echo "id_pair_ua = $&id_pair"

sp dec 40 0.1g 8g
let sdd = (s_1_1 - s_1_2 - s_2_1 + s_2_2) / 2
let rl = -db(sdd)
let rlmin = vecmin(rl)
echo "rl_min_db = $&rlmin"
.endc
.end
