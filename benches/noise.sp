noise: input-referred noise of the front end, from one differential source behind 2 x 50 ohm
* Basis: the plan's views (architecture, Beyond the specification (planned): input-referred noise)
* and the specification's eye (150 mV at least): the row noise_out_rms holds the output noise to
* 150 mV / (2 x 7.03), the rms at which Gaussian noise closes the smallest eye that the specification
* allows at a BER of 1e-12. The IP powered as the other powered benches have it (powered_ip.inc:
* {vdd}, VCM 0.8 V, IREF 100 uA, trim code 100, 20 fF on each output). ONE input source, VIN (ac 1),
* drives the pads differentially: noiseless E sources make 0.8 V + VIN/2 and 0.8 V - VIN/2, each
* behind a 50 ohm resistor (the link partner's legs), so every input-referred figure is referred to
* VIN, the differential open-circuit source voltage (100 ohm differential source).
*
* Solver: signoff's [spice] options select KLU, with which ngspice refuses .noise ("Noise simulation
* is not (yet) supported with 'option KLU'", an error that voids the run). This deck selects the
* Sparse solver itself (.options sparse below, read after signoff's own .option line); its run.log
* shows "Using SPARSE 1.3 as Direct Linear Solver" before every analysis.
*
* What makes noise here (ngspice's .noise, every source uncorrelated), with each group's share of the
* output noise density at tt, 1 GHz / 5 GHz (ngspice's per-device output, pts_per_summary, run once
* on this deck; the report of the noise view):
*   - the buffer's pair (PSP: channel thermal, flicker, gate and junction noise): 46 / 49 %;
*   - the kit's rppd poly resistors (r3_cmc, an OSDI model), which do make noise, thermal as 4kT/R
*     (char/rppd_noise.sp: the density over sqrt(4kTR) is 1.000 at 5 GHz for a termination leg and a
*     buffer load at its 0.75 mA, 1.003 at 20 MHz for the load): the secondary stage's Rs, about
*     76 ohm in series with each gate, 30 / 28 %; the buffer's 560 ohm loads 14 / 15 %; the
*     termination's legs 5 / 4 % (the P side's fixed 59 ohm leg alone gives 1.40 / 0.84 nV/sqrt(Hz) at
*     the output, against 1.39 / 0.91 for one 50 ohm source resistor);
*   - the two 50 ohm source resistors Rsp and Rsn (ideal, thermal, at the corner's temperature):
*     4 / 4 %, 4kT x 100 ohm at VIN;
*   - the line segments' loss resistors (models/line_segment.sp, ideal), the termination's switches
*     and drivers, the ladder's diodes (shot noise; reverse biased at 0.8 V, they carry pA) and the
*     bus straps: 1 % together. The tail mirror and the clamp move both outputs alike: nothing.
* Noiseless: the E sources, VCM, VDD, the trim levels and the IREF source (a reference's own noise is
* outside the IP), and the diodes' on-resistance models (behavioural B sources; at 0.8 V the diodes
* are off, and a 1.7 ohm Ron in series with about 80 fF adds 1e-5 S of shunt conductance at 5 GHz,
* 0.05 % of the termination's 20 mS, so its noise would be as small).
*
* Band: 20 MHz to 20 GHz, 40 points a decade (both ends on the grid). The eye is a 10 Gb/s eye
* (Nyquist 5 GHz) read at the buffer's output, whose pole (about 7 GHz, 20 fF loads) rolls the noise
* off: at 20 GHz the output density is 2.4 nV/sqrt(Hz) (9.3 at 1 GHz), and the rest up to 95 GHz
* would add 8.5 % to the rms (tt: 0.833 against 0.768 mV), which the next stage's own bandwidth
* takes off. 20 GHz is also the top of the sparam and Touchstone views. Below 20 MHz the eye's
* threshold drifts as slowly as the link's CDR and offset loops track, and PRBS7 at 10 Gb/s has no
* tone below 78.7 MHz; the flicker noise from 1 to 20 MHz would add about 0.25 % (tt). A run at 160
* points a decade (--at npd=160) moves onoise_rms_mv by 0.02 % and inoise_rms_uv by 0.05 % at tt
* (0.76765 / 0.76752 mV, 1303.7 / 1303.1 uV); the densities are read at fixed points.
*
* Figures:
*   vclampgate_mv      the clamp gate at the operating point (below 50 mV: the clamp is off)
*   onoise_rms_mv      differential output noise v(OUT_P,OUT_N), rms over the band: the square root
*                      of the trapezoidal integral of onoise_spectrum^2
*   inoise_rms_uv      the input-referred noise at VIN, rms over the band, the same from
*                      inoise_spectrum^2. Where the gain falls above 5 GHz the input-referred density
*                      rises, so this is not onoise_rms over the low-frequency gain (1.57 at tt)
*   inoise_1g_nv       input-referred density at 1 GHz, nV/sqrt(Hz)
*   inoise_5g_nv       the same at 5 GHz
*   inoise_own_5g_nv   the front end's own input-referred density at 5 GHz: inoise_5g with the source
*                      resistors' 4kT x 100 ohm (at the corner's temperature, from a node that reads
*                      it) taken out
*   nf_5g_db           noise figure at 5 GHz against the 100 ohm differential source at 290 K (the
*                      IEEE standard temperature), F = 1 + own^2 / (4 k 290 K x 100 ohm), so the
*                      same F whatever the source resistors' temperature in the run
* The densities at 1 and 5 GHz are read from a second .noise run on exactly those two points (lin 2),
* not interpolated. Every figure is echoed from a vector; no .meas.
.include powered_ip.inc

* The one differential source: VIN, split into +VIN/2 and -VIN/2 about 0.8 V by noiseless E sources.
Vcmi CMI 0 0.8
VIN VIN 0 dc 0 ac 1
Ep SRCP CMI VIN 0 0.5
En SRCN CMI VIN 0 -0.5
Rsp SRCP PAD_P 50
Rsn SRCN PAD_N 50

* The corner's temperature in kelvin as a node voltage (a B source sees the circuit's temperature;
* it makes no noise and loads nothing), for the 4kT of the source resistors.
Btk TK 0 V = temper + 273.15

* The band's grid and limits (the row runs at these; --at npd=160 is the comparison on a finer grid,
* --at fmin=1e6 or fmax=1e11 shows what lies outside the band).
.param npd=40 fmin=20e6 fmax=20e9
.csparam npd={npd}
.csparam fmin={fmin}
.csparam fmax={fmax}

* Sparse, not KLU (see the header): the noise analysis runs with this solver.
.options sparse

.control
set noaskquit
* the noise analyses' own vectors must be in the save list, or ngspice runs no noise analysis
save xdut.xc.cg tk onoise_spectrum inoise_spectrum onoise_total inoise_total
op
let vcg = v(xdut.xc.cg) * 1000
echo "vclampgate_mv = $&vcg"

* The band (plots noise1, the spectra, and noise2, ngspice's integrated totals). The rms figures are
* integrated here from the spectra by the trapezoidal rule: ngspice's own inoise_total depends on the
* grid (at tt over 10 MHz to 19.95 GHz: 1428.7, 1330.4 and 1306.6 uV at 20, 80 and 320 points a
* decade, where the spectrum's integral is 1298.8 uV at all three; over this band at 40 a decade it
* reads 1367.1 against 1303.7 uV), so it is printed in a note only, beside onoise_total.
noise v(OUT_P,OUT_N) VIN dec $&npd $&fmin $&fmax
setplot noise1
let ngon = noise2.onoise_total * 1000
let ngin = noise2.inoise_total * 1e6
let fb = real(frequency)
let nfb = length(fb)
let f0 = fb[0]
let f1 = fb[nfb - 1]
let df = fb[1, nfb - 1] - fb[0, nfb - 2]
let o2 = real(onoise_spectrum)^2
let i2 = real(inoise_spectrum)^2
let pout = (o2[1, nfb - 1] + o2[0, nfb - 2]) / 2 * df
let pin = (i2[1, nfb - 1] + i2[0, nfb - 2]) / 2 * df
let on_mv = sqrt(mean(pout) * length(pout)) * 1000
let in_uv = sqrt(mean(pin) * length(pin)) * 1e6
echo "band $&f0 to $&f1 Hz, $&nfb points; ngspice's own totals (not used): $&ngon mV out, $&ngin uV in"
echo "onoise_rms_mv = $&on_mv"
echo "inoise_rms_uv = $&in_uv"

* The densities at 1 GHz and 5 GHz exactly: a two-point run (plots noise3, its spectra, and noise4).
noise v(OUT_P,OUT_N) VIN lin 2 1g 5g
setplot noise3
let fq = real(frequency)
let tkel = op1.tk
let in1 = inoise_spectrum[0] * 1e9
let in5 = inoise_spectrum[1] * 1e9
* 4 k T x 100 ohm (V^2/Hz) at the corner's temperature, and at 290 K for the noise figure
let src2 = 4 * 1.380649e-23 * tkel * 100
let src290 = 4 * 1.380649e-23 * 290 * 100
let own2 = inoise_spectrum[1]^2 - src2
let own5 = sqrt(own2) * 1e9
let nf5 = 10 * log10(1 + own2 / src290)
echo "noise points at $&fq Hz, source resistors at $&tkel K"
echo "inoise_1g_nv = $&in1"
echo "inoise_5g_nv = $&in5"
echo "inoise_own_5g_nv = $&own5"
echo "nf_5g_db = $&nf5"
.endc
.end
