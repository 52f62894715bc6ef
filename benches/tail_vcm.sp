tail_vcm: the buffer's tail current at the operating point with the inputs at a common mode of {vcm}
* Design review E4: the tail node sits at VCM - Vgs(pair), so a common mode below 0.8 V takes the
* mirror's output device towards triode at ss_0c. The tail_current row reads the prbs bench's tail at
* VCM 0.8 V; this deck reads it at the common mode that its row sets ({vcm}, 0.8 V by default) with one
* operating point and nothing else, so that a second common mode costs no second prbs run.
* cml_buffer and tail_mirror alone (their extractions under signoff), both inputs at {vcm} from ideal
* sources: at DC the termination passes VCM to the pair's gates, which draw no current, so this is the
* pair's bias in the whole IP. IREF 100 uA from VDD; 20 fF on each output (as benches/buffer.sp).
* itail_ua: the current into the mirror's TAIL, through a 0 V meter; vtail_v: the tail node.
* Read (signoff sim tail_vcm, one corner a call, the buffer and the mirror extracted), itail_ua at VCM 0.75 / 0.8 V:
* tt 1440.3 / 1469.7 uA, ss_0c 1354.1 / 1423.1, ss_105c 1377.8 / 1439.7, ff_105c 1493.7 / 1508.7,
* ss_105c_bcs 1367.9 / 1424.6; the tail node at ss_0c 0.163 / 0.201 V. At ss_0c and 0.75 V the row holds
* by 4 uA (-9.7 % of 15 IREF): 50 mV of common mode costs the mirror 69 uA there, 29 uA at tt.
* About 2.5 CPU s a corner (user plus sys, signoff sim included).
.param vcm=0.8
VDD vdd 0 {vdd}
VSS vss 0 0
IREF vdd iref dc 100u
VINP inp 0 dc {vcm}
VINN inn 0 dc {vcm}
XB inp inn outp outn tailb vdd vss cml_buffer
* 0 V meter between the pair's tail and the mirror.
VIT tailb tailm dc 0
XM iref tailm vss tail_mirror
CLP outp vss 20f
CLN outn vss 20f

* Hints for the operating point (as benches/buffer.sp): without them Newton fails first and gmin
* stepping drives the mirror's level-shift rppd past its vmax.
.nodeset v(iref)=0.85 v(tailb)=0.3 v(outp)=0.92 v(outn)=0.92

.control
save v(tailb) i(VIT)
op
let itail = i(VIT)*1e6
let vtail = v(tailb)
echo "itail_ua = $&itail"
echo "vtail_v = $&vtail"
.endc
.end
