prbs: buffer eye for a 127-bit PRBS7 at 10 Gb/s, 100 mV differential from 50 ohm, 25 ps edges
* Architecture, Benches: two 50 ohm sources in antiphase at 0.8 V, 200 mV pp differential open
* circuit, PRBS7 three times (38.1 ns); benches/eye.py folds the last period at 100 ps. Started from
* the operating point (design-review R5: a supply step would fire the clamp). Also prints the tail
* current and tail node (design-review R1, R2) and the clamp gate over the run.
.include powered_ip.inc
.include prbs7.inc

Rsp SRCP PAD_P 50
Rsn SRCN PAD_N 50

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
