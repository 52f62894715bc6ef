model_front: the real-number model's block runs on the whole IP, pads to gates (transfer and clamping)
* Run by benches/model.py, the model's command bench, which puts the corner's header and the cells'
* netlist in front. The IP powered as in the prbs bench (powered_ip.inc), each pad driven by a 50 ohm
* source at 0.8 V:
* - .ac, the sources in antiphase (1 V differential open circuit): the source-to-pad and the
*   pad-to-gate transfer of a leg in differential mode (model_front_ac.txt: pad, gate and source
*   differential, each frequency, real, imaginary);
* - .dc, the P source swept from -2.5 to 4.5 V with the N source at 0.8 V: how the ladder holds the
*   pad and the secondary stage holds the gate beyond the rails (model_front_dc.txt: source, pad, gate).
.include powered_ip.inc
* More Newton iterations at an operating point and more gmin steps: with the tail mirror merged device by
* device, the .dc sweep's first point (the P source at -2.5 V) met 'singular matrix' at IREF in gmin
* stepping at ss_0c; with these none at any corner, and the ac and dc tables within 0.5 uV of before.
.options itl1=400 gminsteps=20

VSRCP SRCP 0 dc 0.8 ac 0.5
VSRCN SRCN 0 dc 0.8 ac 0.5 180
Rsp SRCP PAD_P 50
Rsn SRCN PAD_N 50

.control
set noaskquit
op
let vcg = v(xdut.xc.cg) * 1000
echo "front_vclampgate_mv = $&vcg"
ac dec 40 10meg 40g
wrdata model_front_ac.txt v(pad_p)-v(pad_n) v(xdut.gate_p)-v(xdut.gate_n) v(srcp)-v(srcn)
dc VSRCP -2.5 4.5 0.01
wrdata model_front_dc.txt v(pad_p) v(xdut.gate_p)
.endc
.end
