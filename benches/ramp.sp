ramp: rail_clamp alone, VDD from 0 to {vdd} in {trise}, held to 5 us (the ramp and release benches)
* Architecture, Benches: uic, so that every node starts at 0 V, as at a real power-up.
* ramp (trise 1 us, the default): the clamp must stay off in the ramp (iclamp_peak_ma, design-review
* R8) and be off at its end (iclamp_end_ua, 5 us).
* release (trise 10 ns, set by the clamp_release row): a fast power-up fires the RC trigger and the
* hold keeps RC low while the clamp conducts; with the supply stiff at {vdd} the hold must give way,
* so that the clamp's current 5 us later (iclamp_5us_ua) is leakage only.
* release_os (design-review C2: set by the clamp_release_overshoot row): a power-up that overshoots, 0 to
* {vpk} in {trise}, then a straight line down to {vdd} over {tset}, as an LDO that overshoots 10 %.
* With the defaults (vpk = vdd) the supply is the plain ramp.
* The IP's decoupling block (design review E1) is left out: the supply is an ideal source, so the block
* changes nothing that the clamp sees, and its charging current (315 pF x 1.32 V / 1 us = 0.42 mA in
* the ramp) is not the clamp's, which the rows judge.
.include ../ip/rail_clamp.sp
.param trise=1u
.param vpk={vdd}
.param tset=100n

Xdut VDD 0 rail_clamp
Vdd VDD 0 pwl(0 0 {trise} {vpk} {trise + tset} {vdd} 5u {vdd})

.control
set noaskquit
save vdd#branch
* steps bounded by count: at most 5 ns, at least 1000 points (the solver shortens them on the edges); the
* run ends at 5 us. (At 1 ns, 5000 points, a run on the extracted clamp took about 70 s.)
tran 5n 5u 0 5n uic
let idraw = -i(vdd)
let ipk = vecmax(idraw) * 1000
let ie = idraw[length(idraw) - 1] * 1e6
echo "iclamp_peak_ma = $&ipk"
echo "iclamp_end_ua = $&ie"
echo "iclamp_5us_ua = $&ie"
.endc
.end
