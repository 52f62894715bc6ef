* buffer: cml_buffer and tail_mirror alone (design-review R1): differential gain, -3 dB bandwidth,
* input capacitance of one side at 8 GHz, tail current and tail node. Inputs at VCM = 0.8 V through
* nothing; 20 fF on each output; IREF 100 uA from VDD.
VDD vdd 0 {vdd}
VSS vss 0 0
IREF vdd iref dc 100u
VINP inp 0 dc 0.8 ac 0.5
VINN inn 0 dc 0.8 ac -0.5
XB inp inn outp outn tailb vdd vss cml_buffer
* 0 V meter between the pair's tail and the mirror.
VIT tailb tailm dc 0
XM iref tailm vss tail_mirror
CLP outp vss 20f
CLN outn vss 20f

* Hints for the operating point: without them Newton fails first and gmin stepping drives the
* mirror's level-shift rppd past its vmax (hundreds of warnings), though it converges.
.nodeset v(iref)=0.85 v(tailb)=0.3 v(outp)=0.92 v(outn)=0.92

.control
save v(outp) v(outn) v(tailb) i(VIT) i(VINP) i(VINN)
op
let itail = i(VIT)*1e6
let vtail = v(tailb)
echo "itail_ua = $&itail"
echo "vtail_v = $&vtail"
* Differential drive, 0.5 V a side in antiphase (1 V differential).
ac dec 100 1e7 1e11
let gd = db(v(outp) - v(outn))
let glf = gd[0]
let g3 = glf - 3
* -3 dB point: the first crossing of g3, interpolated in log frequency (no meas, whose own line
* would print as a figure). Counts the points above g3 from the start of the sweep.
let above = gd gt g3
let na = mean(above)*length(above)
let k = floor(na + 0.5) - 1
let fr = real(frequency)
let f1 = fr[k]
let f2 = fr[k+1]
let d1 = gd[k]
let d2 = gd[k+1]
let f3g = exp(ln(f1) + (ln(f2)-ln(f1))*(d1-g3)/(d1-d2))/1e9
echo "gain_db = $&glf"
echo "f3db_ghz = $&f3g"
* Input admittance of INP with INN driven in antiphase (the pad's own case), for the sizing tool.
ac lin 1 8e9 8e9
let cdiff = imag(-i(VINP)/0.5)/(2*pi*8e9)*1e15
echo "cin_diff_ff = $&cdiff"
* Input admittance of INP with INN held (as the row defines Cin), Miller included.
alter VINP acmag=1
alter VINN acmag=0
ac lin 1 8e9 8e9
let cin = imag(-i(VINP))/(2*pi*8e9)*1e15
echo "cin_ff = $&cin"
.endc
.end
