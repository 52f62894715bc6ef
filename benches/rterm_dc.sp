rterm_dc: one rx_term alone, DC resistance of each side at trim code 100, from {vdd}
* Code 100: TRIM2 at {vdd}, TRIM1 and TRIM0 at 0 V; VDD at {vdd} (a port that no device uses); VCM held
* at the common mode, 0.8 V, by an ideal source. 100 uA is forced into INP and into INN (5 mV across
* 50 ohm, small against the switches' 0.8 V of gate drive), and each side's resistance is its pad's rise
* over VCM divided by that current (DC operating point). rterm_pn_diff_pct is |P - N| over their mean.
Xdut INP INN VCM TRIM2 TRIM1 TRIM0 VDD 0 rx_term
Vvdd VDD 0 {vdd}
Vcm VCM 0 0.8
Vt2 TRIM2 0 {vdd}
Vt1 TRIM1 0 0
Vt0 TRIM0 0 0
Ip 0 INP dc 100u
In 0 INN dc 100u

.control
set noaskquit
op
let rp = (v(INP) - v(VCM)) / 100e-6
let rn = (v(INN) - v(VCM)) / 100e-6
let dpct = 100 * abs(rp - rn) / ((rp + rn) / 2)
echo "rterm_dc_ohm = $&rp"
echo "rterm_dc_n_ohm = $&rn"
echo "rterm_pn_diff_pct = $&dpct"
.endc
.end
