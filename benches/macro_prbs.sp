macro_prbs: the hard macro's buffer eye at its output pins, PRBS7 at 10 Gb/s, 100 mV differential from 50 ohm
* The prbs bench (benches/prbs.sp) on the macro alone, powered as benches/powered_macro.inc says: the
* drawn pads, inductors, straps and the output pins' wiring, extracted, with 20 fF on each output pin.
* The prbs bench's sources and pattern (benches/prbs7.inc): two 50 ohm sources in antiphase at 0.8 V,
* 200 mV pp differential open circuit (100 mV pp into the matched termination), 25 ps edges, PRBS7 three
* times (38.1 ns); benches/eye.py folds the last period at 100 ps. Started from the operating point (a
* supply step would fire the clamp). Also prints VDD's current (itail_ua, as the prbs bench names it), the
* tail node and the clamp gate's peak over the run (the schematic's paths, xdut.xw.xc.cg the clamp's gate).
* The step is held to 1 ps, where the prbs bench holds it to 2 ps: at 2 ps ngspice stops on the macro's
* netlist with 'timestep too small' at 15.6 ns (tt, KLU and Sparse 1.3 alike).
.include powered_macro.inc
.include prbs7.inc

Rsp SRCP PAD_P 50
Rsn SRCN PAD_N 50

.control
set noaskquit
save out_p out_n xdut.xw.tail xdut.xw.xc.cg vdd#branch
op
let itail = -i(vdd) * 1e6
let vtail = v(xdut.xw.tail)
echo "itail_ua = $&itail"
echo "vtail_v = $&vtail"
tran 1p 38.1n 25.3n 1p
let vcg = vecmax(v(xdut.xw.xc.cg)) * 1000
echo "vclampgate_mv = $&vcg"
wrdata prbs_out.txt v(out_p)-v(out_n)
.endc
.end
