* buffer_alone: cml_buffer alone (no mirror), its own row: the low-frequency differential gain and the
* -3 dB bandwidth. An ideal 1.5 mA sink from TAIL to VSS stands for tail_mirror (its 15 x 100 uA); inputs at VCM = 0.8 V
* with 1 V differential AC (0.5 V a side in antiphase); 20 fF on each output; VDD from {vdd}.
VDD vdd 0 {vdd}
VSS vss 0 0
VINP inp 0 dc 0.8 ac 0.5
VINN inn 0 dc 0.8 ac -0.5
XB inp inn outp outn tail vdd vss cml_buffer
ITAIL tail vss dc 1.5m
CLP outp vss 20f
CLN outn vss 20f

.nodeset v(tail)=0.26 v(outp)=0.78 v(outn)=0.78

.control
save v(outp) v(outn) v(tail)
op
let vtail = v(tail)
let vocm = (v(outp) + v(outn))/2
echo "vtail_v = $&vtail"
echo "vocm_v = $&vocm"
ac dec 100 1e7 1e11
let gd = db(v(outp) - v(outn))
let glf = gd[0]
let g3 = glf - 3
* -3 dB point: the first crossing of g3, interpolated in log frequency (as benches/buffer.sp).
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
.endc
.end
