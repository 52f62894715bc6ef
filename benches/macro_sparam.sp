macro_sparam: the hard macro's differential return loss at its drawn pads, 0.1 to 8 GHz
* The sparam bench's return loss (benches/sparam.sp) on the macro alone, powered as benches/powered_macro.inc
* says: the drawn pads, inductors and straps, extracted, with no pad fixture and none of the top level's
* models. Ports at the 0.8 V common mode (design-review R3: ports default to dc 0, which would bias the
* pads at 0.39 V and turn the pair off); Sdd11 = (S11 - S12 - S21 + S22)/2.
.include powered_macro.inc

* RF ports at the common mode, each a 50 ohm source.
V1 PAD_P 0 dc 0.8 ac 1 portnum 1 z0 50
V2 PAD_N 0 dc 0.8 ac 1 portnum 2 z0 50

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
