power: supply power of the whole IP at {vdd}, reference branch included
* Architecture, Benches: from the operating point, then a transient that holds the operating point
* well past five clamp time constants (tau is about 400 ns); the supply current is averaged over
* 2.5 to 3 us. The power is VDD's current plus IREF's, both at {vdd}. The clamp gate is printed over the
* window (design-review R5). Pads at the common mode through the 50 ohm sources, trim code 100.
.include ../ip/genpadrx.sp
.include ../models/pad.sp

Xdut PAD_P PAD_N OUT_P OUT_N VCM IREF TRIM2 TRIM1 TRIM0 VDD 0 genpadrx
Xpadp PAD_P 0 pad
Xpadn PAD_N 0 pad
Vsp SRCP 0 0.8
Vsn SRCN 0 0.8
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
save vdd vdd#branch vref#branch xdut.xc.cg
* on a uniform 10 ns grid (tran's own step is at most 10 ns) points 250 to 300 are 2.5 to 3 us
tran 10n 3u 0 10n
linearize
let idd = mean(i(vdd)[250,300])
let iref = mean(i(vref)[250,300])
let vsup = mean(v(vdd)[250,300])
let p = -(idd + iref) * vsup * 1000
let vcg = vecmax(v(xdut.xc.cg)[250,300]) * 1000
echo "power_mw = $&p"
echo "vclampgate_mv = $&vcg"
.endc
.end
