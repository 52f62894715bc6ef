rx_load: the receiver's admittance Y(f) at the line end RX, the sizing tool's load, at tt
* What the ladder's last node sees besides its own diodes (design-review R4, R12): one side of the
* termination at trim code 100, the secondary stage (Rs, its small dual diode and the string, with
* their Ron models as in ip/esd_ladder.sp) and the buffer's gate, in the differential mode (RX_P and
* RX_N driven in antiphase around 0.8 V), outputs on 20 fF. The core's four primary sections are
* left off their ladder nodes (T1..T4 open), since the sizing tool places those itself.
* make models/rx_load.csv turns the table into the tool's CSV.
.lib @PDK@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib @PDK@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib @PDK@/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib @PDK@/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.include @ROOT@/models/ladder_values.sp
.include @ROOT@/models/diode_ron.sp
.include @ROOT@/ip/esd_ladder_core.sp
.include @ROOT@/ip/rx_term.sp
.include @ROOT@/ip/cml_buffer.sp
.include @ROOT@/ip/tail_mirror.sp

XCP T1P T2P T3P T4P RX_P GATE_P GNP GPP GSP GVP VDD 0 esd_ladder_core
XCN T1N T2N T3N T4N RX_N GATE_N GNN GPN GSN GVN VDD 0 esd_ladder_core
* the secondary's Ron models, as in ip/esd_ladder.sp (N 10 um, P 20 um, each string 2 x 20 um of edge)
XRGNP GATE_P GNP diode_ron rn=33 rp=33
XRGPP GATE_P GPP diode_ron rn=24 rp=24
XRGSP VDD GSP diode_ron rn=48 rp=48
XRGVP GATE_P GVP diode_ron rn=48 rp=48
XRGNN GATE_N GNN diode_ron rn=33 rp=33
XRGPN GATE_N GPN diode_ron rn=24 rp=24
XRGSN VDD GSN diode_ron rn=48 rp=48
XRGVN GATE_N GVN diode_ron rn=48 rp=48
* the open primaries' junction sides, held at the common mode for the operating point only
R1P T1P VCM 1g
R2P T2P VCM 1g
R3P T3P VCM 1g
R4P T4P VCM 1g
R1N T1N VCM 1g
R2N T2N VCM 1g
R3N T3N VCM 1g
R4N T4N VCM 1g
XT RX_P RX_N VCM TRIM2 TRIM1 TRIM0 VDD 0 rx_term
XB GATE_P GATE_N OUT_P OUT_N TAIL VDD 0 cml_buffer
XM IREF TAIL 0 tail_mirror
Vdd VDD 0 1.2
Vcm VCM 0 0.8
Iref VDD IREF 100u
Vt2 TRIM2 0 1.2
Vt1 TRIM1 0 0
Vt0 TRIM0 0 0
Cop OUT_P 0 20f
Con OUT_N 0 20f
VRP RX_P 0 dc 0.8 ac 0.5
VRN RX_N 0 dc 0.8 ac 0.5 180

.control
set num_threads=1
set wr_singlescale
ac dec 25 0.05g 20g
let y = -i(vrp) / 0.5
let yr = real(y)
let yi = imag(y)
wrdata rx_load.txt yr yi
meas ac g8 find yr at=8e9
meas ac b8 find yi at=8e9
let r8 = 1 / g8
let c8 = b8 / (2 * 3.14159265 * 8e9) * 1e15
echo "rx_load_r_8g_ohm = $&r8"
echo "rx_load_c_8g_ff = $&c8"
.endc
.end
