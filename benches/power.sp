power: supply power of the whole IP at {vdd}, reference branch included
* Architecture, Benches: from the operating point, then a transient that holds the operating point
* well past five clamp time constants (tau is about 400 ns); the supply current is averaged over
* 2.5 to 3 us. The power is VDD's current plus IREF's, both at {vdd}. The clamp gate is printed over the
* window (design-review R5). Pads at the common mode through the 50 ohm sources, trim code 100.
.include powered_ip.inc

Vsp SRCP 0 0.8
Vsn SRCN 0 0.8
Rsp SRCP PAD_P 50
Rsn SRCN PAD_N 50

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
