leak: rail clamp, decoupling block, both ladders and their secondary stages alone, at {vdd}, pads at 0.8 V
* Architecture, Benches: from the operating point (no supply step, which would fire the clamp), then a
* transient that holds it for 2 us; the currents are read at its end, the clamp gate over all of it.
* ileak_ua sums the current drawn from the supply and from each pad source (specification, reading
* of the rows). RX and GATE of each ladder sit on their pad's 0.8 V source, as in the IP at DC (termination
* to VCM, buffer gate behind Rs), so the secondary stage's junctions are counted too.
* The clamp gate must stay below 50 mV (design-review R5).
* The decoupling block (design review E1) sits across the same rails in the IP: its gate oxide's and its
* junctions' leakage is counted with the clamp's.
.include ../ip/esd_ladder.sp
.include ../ip/rail_clamp.sp
.include ../ip/decap.sp

Xc VDD 0 rail_clamp
Xd VDD 0 decap
Xlp PADP PADP PADP VDD 0 esd_ladder
Xln PADN PADN PADN VDD 0 esd_ladder
Vdd VDD 0 {vdd}
Vpp PADP 0 0.8
Vpn PADN 0 0.8

.control
set noaskquit
save vdd#branch vpp#branch vpn#branch xc.cg
* steps bounded by count: at most 10 ns, at least 200 points
tran 10n 2u 0 10n
let last = length(i(vdd)) - 1
* current drawn from each source (out of its + terminal); a source that takes current in draws
* none, so nothing cancels and nothing is counted twice (the supply's leak into the pads is drawn once)
let dvdd = -i(vdd)[last]
let dvpp = -i(vpp)[last]
let dvpn = -i(vpn)[last]
let ileak = ((dvdd + abs(dvdd)) / 2 + (dvpp + abs(dvpp)) / 2 + (dvpn + abs(dvpn)) / 2) * 1e6
let vcg = vecmax(v(xc.cg)) * 1000
echo "ileak_ua = $&ileak"
echo "vclampgate_mv = $&vcg"
.endc
.end
