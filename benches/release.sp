release: rail_clamp alone, VDD from 0 to {vdd} in 10 ns, held; the clamp fires, then must let go
* Architecture, Benches: a fast power-up fires the RC trigger and the hold keeps RC low while the
* clamp conducts; with the supply stiff at {vdd} the hold must give way, so that the clamp's current
* 5 us later is leakage only (design-review R8).
.include ../ip/rail_clamp.sp

Xdut VDD 0 rail_clamp
Vdd VDD 0 pwl(0 0 10n {vdd})

.control
set noaskquit
save vdd#branch
* steps bounded by count: at most 2 ns, at least 2500 points; the run ends at 5 us
tran 1n 5u 0 2n uic
let idraw = -i(vdd)
let i5u = idraw[length(idraw) - 1] * 1e6
echo "iclamp_5us_ua = $&i5u"
.endc
.end
