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

.control
set noaskquit
save vdd vdd#branch vref#branch xdut.xc.cg
tran 10n 3u
meas tran idd avg i(vdd) from=2.5u to=3u
meas tran iref avg i(vref) from=2.5u to=3u
meas tran vsup avg v(vdd) from=2.5u to=3u
meas tran cgmax max v(xdut.xc.cg) from=2.5u to=3u
let p = -(idd + iref) * vsup * 1000
let vcg = cgmax * 1000
echo "power_mw = $&p"
echo "vclampgate_mv = $&vcg"
.endc
.end
