* rppd_noise: the kit's rppd (r3_cmc) makes noise as 4kT/R, tt 27 C, for the two kinds that set the
* front end's noise (benches/noise.sp): the termination's fixed leg (w 10 um, l 2 um, no DC current:
* the pads sit at VCM) and the buffer's load (w 3 um, l 6.2 um, 0.75 mA). Each resistor is driven by
* a current source (DC bias plus ac 1) into a node whose other side is ground, so .noise's output
* density at that node is the resistor's own noise voltage; R is V/I from the operating point.
* Printed: each density over sqrt(4 k T R) at 20 MHz (the noise bench's lowest frequency, where a
* 1/f part would show) and at 5 GHz. Sparse solver: this ngspice has KLU built in, which .noise refuses.
.lib @PDK@/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
.options sparse
* termination leg: 1 uA to read R (0.06 mV across it)
IT 0 t dc 1u ac 1
XT t 0 0 rppd w=10u l=2u b=0
* buffer load: its 0.75 mA
IL 0 l dc 0.75m ac 1
XL l 0 0 rppd w=3u l=6.2u b=0
.control
set num_threads=1
op
let rt = v(t) / 1u
let rl = v(l) / 0.75m
echo "rppd_term_ohm = $&rt"
echo "rppd_load_ohm = $&rl"
noise v(t) IT lin 2 20e6 5e9
setplot noise1
let e = sqrt(4 * 1.380649e-23 * 300.15 * op1.rt)
let k20 = onoise_spectrum[0] / e
let k5 = onoise_spectrum[1] / e
echo "rppd_term_noise_ratio_20m = $&k20"
echo "rppd_term_noise_ratio_5g = $&k5"
noise v(l) IL lin 2 20e6 5e9
setplot noise3
let e = sqrt(4 * 1.380649e-23 * 300.15 * op1.rl)
let k20 = onoise_spectrum[0] / e
let k5 = onoise_spectrum[1] / e
echo "rppd_load_noise_ratio_20m = $&k20"
echo "rppd_load_noise_ratio_5g = $&k5"
.endc
.end
