* powered_ip.inc: the whole IP powered as the powered benches (sparam, prbs, power) share it: the top
* cell, a 40 fF pad fixture on each pad, VDD at {vdd}, VCM at 0.8 V, IREF 100 uA from its own source
* at {vdd} (so VDD's current is the IP's alone), trim code 100, 20 fF on each output. Each bench
* adds its own drive on PAD_P and PAD_N.
.include ../ip/genpadrx.sp
.include ../models/pad.sp

Xdut PAD_P PAD_N OUT_P OUT_N VCM IREF TRIM2 TRIM1 TRIM0 VDD 0 genpadrx
Xpadp PAD_P 0 pad
Xpadn PAD_N 0 pad
Vdd VDD 0 {vdd}
Vcm VCM 0 0.8
Vref VREF 0 {vdd}
Iref VREF IREF 100u
Vt2 TRIM2 0 {vdd}
Vt1 TRIM1 0 0
Vt0 TRIM0 0 0
Cop OUT_P 0 20f
Con OUT_N 0 20f

* Hints for the operating point (without them Newton fails at some corners and ngspice falls back to
* gmin or source stepping, or to a transient operating point): the mirror, tail, outputs, clamp gate.
.nodeset v(IREF)=0.85 v(xdut.tail)=0.3 v(OUT_P)=0.92 v(OUT_N)=0.92 v(xdut.xc.cg)=0
