touchstone: 4-port S-parameters of the front end, pads and outputs, 0.1 to 20 GHz, for the Touchstone view
* Basis: the plan's views (architecture, Beyond the specification (planned): a 4-port Touchstone file
* of the extracted front end, read back by scikit-rf in a test). No row uses this bench, so `signoff
* run` does not run it; `make touchstone` runs it with `signoff sim` at tt and at the return loss's
* worst corner, and benches/touchstone.py turns what it writes into build/touchstone/genpadrx_CORNER.s4p.
* The IP as powered_ip.inc has it ({vdd}, VCM 0.8 V, IREF 100 uA, trim code 100, and the 20 fF on each
* output stays inside the network). Ports, each 50 ohm (ngspice's .sp, reference 50 ohm):
*   1 PAD_P, 2 PAD_N  at the 0.8 V common mode, as in the sparam bench (a port at dc 0 would bias the
*                     pads at 0.39 V and turn the pair off);
*   3 OUT_P, 4 OUT_N  each through a DC block, 1 uF ideal (the bias tee of a measurement: 1.6 mohm at
*                     0.1 GHz against the port's 50 ohm), so the outputs keep their operating point
*                     (0.79 V at tt) and the port's 50 ohm loads them at AC only.
* So the sparam bench's two-port is this network with ports 3 and 4 left open (the outputs then see the
* 20 fF alone): tests/test_touchstone.py terminates them so and checks the sparam bench's rl_min_db.
* Sweep: dec 40 from 0.1 GHz (the sparam bench's grid, so the points up to 8 GHz are its points; the
* last at or below 20 GHz is 19.95 GHz), and one more point at 20 GHz, written to a second file.
* Files (wrdata, one frequency column, then the real and imaginary parts of S_1_1 ... S_4_4 row by row):
*   touchstone_sp.txt   the dec 40 sweep, 93 points;   touchstone_20g.txt   the point at 20 GHz.
* Figures (for the log; no row):
*   vclampgate_mv     the clamp gate at the operating point (below 50 mV: the clamp is off)
*   ts_points         frequency points written (94)
*   ts_fmax_ghz       the highest frequency written (20)
*   rl_min_50_db      least differential return loss at the pads over 0.1 to 8 GHz with the outputs
*                     into the 50 ohm ports 3 and 4 (not the sparam bench's condition: its outputs are
*                     open apart from the 20 fF), Sdd11 = (S11 - S12 - S21 + S22)/2
.include powered_ip.inc

V1 PAD_P 0 dc 0.8 ac 1 portnum 1 z0 50
V2 PAD_N 0 dc 0.8 ac 1 portnum 2 z0 50
V3 P3 0 dc 0 ac 1 portnum 3 z0 50
Cb3 P3 OUT_P 1u
V4 P4 0 dc 0 ac 1 portnum 4 z0 50
Cb4 P4 OUT_N 1u

.control
set noaskquit
set wr_vecnames
set wr_singlescale
* No save list: with one, ngspice 45's .sp keeps no S vectors (tried with them listed too); the
* default keeps every node at 94 points, a few hundred kB.
op
let vcg = v(xdut.xc.cg) * 1000
echo "vclampgate_mv = $&vcg"

sp dec 40 0.1g 20g
let fr = real(frequency)
let n1 = length(fr)
let sdd = (s_1_1 - s_1_2 - s_2_1 + s_2_2) / 2
let rl = -db(sdd)
* the points up to 8 GHz: 77 of them, as in the sparam bench
let rlmin = vecmin(rl[0, 76])
let f8 = fr[76]
echo "sweep to 8 GHz ends at $&f8 Hz"
echo "rl_min_50_db = $&rlmin"
wrdata touchstone_sp.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4

sp lin 1 20g 20g
let fl = real(frequency)
let fmax = vecmax(fl) / 1e9
let npts = sp1.n1 + length(fl)
wrdata touchstone_20g.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
echo "ts_points = $&npts"
echo "ts_fmax_ghz = $&fmax"
.endc
.end
