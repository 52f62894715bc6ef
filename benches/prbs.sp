prbs: buffer eye for a 127-bit PRBS7 at 10 Gb/s, 100 mV differential from 50 ohm, 25 ps edges
* Architecture, Benches: two 50 ohm sources in antiphase at 0.8 V, 200 mV pp differential open
* circuit, PRBS7 three times (38.1 ns); benches/eye.py folds the last period at 100 ps. Started from
* the operating point (design-review R5: a supply step would fire the clamp). Also prints the tail
* current and tail node (design-review R1, R2) and the clamp gate over the run.
.include ../ip/genpadrx.sp
.include ../models/pad.sp
.include prbs7.inc

Xdut PAD_P PAD_N OUT_P OUT_N VCM IREF TRIM2 TRIM1 TRIM0 VDD 0 genpadrx
Xpadp PAD_P 0 pad
Xpadn PAD_N 0 pad
Rsp SRCP PAD_P 50
Rsn SRCN PAD_N 50
Vdd VDD 0 {vdd}
Vcm VCM 0 0.8
Vref VREF 0 {vdd}
Iref VREF IREF 100u
Vt2 TRIM2 0 {vdd}
Vt1 TRIM1 0 0
Vt0 TRIM0 0 0
Cop OUT_P 0 20f
Con OUT_N 0 20f

* Hints for the operating point (without them Newton fails at some corners and ngspice falls back to
* gmin or source stepping, or to a transient operating point): the mirror, tail, outputs, clamp gate.
.nodeset v(IREF)=0.85 v(xdut.tail)=0.3 v(OUT_P)=0.92 v(OUT_N)=0.92 v(xdut.xc.cg)=0

.control
set noaskquit
save out_p out_n xdut.tail xdut.xc.cg vdd#branch
op
let itail = -i(vdd) * 1e6
let vtail = v(xdut.tail)
echo "itail_ua = $&itail"
echo "vtail_v = $&vtail"
tran 1p 38.1n 25.3n 2p
let vcg = vecmax(v(xdut.xc.cg)) * 1000
echo "vclampgate_mv = $&vcg"
wrdata prbs_out.txt v(out_p)-v(out_n)
.endc
.end
