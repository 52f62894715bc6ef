* tail_mirror alone: its output current with IREF 100 uA from VDD and TAIL held by a source at the pair's
* tail level (design-review R2) at 1.5 mA: 0.26 V at tt (itail_ua, the row), 0.20 V at ss_0c (itail_lo_ua)
* and 0.34 V at ff_105c (itail_hi_ua); all three levels are printed at every corner.
VDD vdd 0 {vdd}
IREF vdd iref dc 100u
VT tail 0 dc 0.26
XM iref tail 0 tail_mirror

* Hint for the operating point (as benches/buffer.sp): keeps gmin stepping off the level-shift rppd.
.nodeset v(iref)=0.85

.control
save i(VT) v(iref)
* The mirror sinks TAIL's current, which leaves VT's positive node: the figure is -i(VT).
op
let itail = -i(VT)*1e6
echo "itail_ua = $&itail"
alter VT dc=0.20
op
let itail_lo = -i(VT)*1e6
echo "itail_lo_ua = $&itail_lo"
alter VT dc=0.34
op
let itail_hi = -i(VT)*1e6
echo "itail_hi_ua = $&itail_hi"
.endc
.end
