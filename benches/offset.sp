* offset: cml_buffer and tail_mirror alone, both inputs at VCM = 0.8 V, IREF 100 uA from VDD.
* vos_mv = the differential output at the operating point over the low-frequency differential gain
* from an .ac in the same run: the input-referred offset, signed (positive when OUTP sits above OUTN).
* One run is one mismatch sample (signoff supplies seed and mismatch models).
VDD vdd 0 {vdd}
VSS vss 0 0
IREF vdd iref dc 100u
VINP inp 0 dc 0.8 ac 0.5
VINN inn 0 dc 0.8 ac -0.5
XB inp inn outp outn tail vdd vss cml_buffer
XM iref tail vss tail_mirror
CLP outp vss 20f
CLN outn vss 20f

* Hints for the operating point: without them Newton fails first and gmin stepping drives the
* mirror's level-shift rppd past its vmax (hundreds of warnings), though it converges.
.nodeset v(iref)=0.85 v(tail)=0.3 v(outp)=0.92 v(outn)=0.92

.control
save v(outp) v(outn)
op
let vodm = (v(outp) - v(outn))*1e3
set vodv = "$&vodm"
ac lin 1 1e6 1e6
let gain = real(v(outp) - v(outn))
let vos = $vodv/gain
echo "vos_mv = $&vos"
.endc
.end
