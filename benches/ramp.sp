ramp: rail_clamp alone, VDD from 0 to {vdd} in 1 us, held to 5 us
* Architecture, Benches: uic, so that every node starts at 0 V, as at a real power-up. The clamp
* must stay off in the ramp (peak current, design-review R8) and be off at its end (5 us).
.include ../ip/rail_clamp.sp

Xdut VDD 0 rail_clamp
Vdd VDD 0 pwl(0 0 1u {vdd} 5u {vdd})

.control
set noaskquit
save vdd#branch
* steps bounded by count: at most 2 ns, at least 2500 points; the run ends at 5 us
tran 2n 5u 0 2n uic
let idraw = -i(vdd)
let ipk = vecmax(idraw) * 1000
let ie = idraw[length(idraw) - 1] * 1e6
echo "iclamp_peak_ma = $&ipk"
echo "iclamp_end_ua = $&ie"
.endc
.end
