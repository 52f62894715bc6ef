* gate_well_cap: the capacitance of GATE's n-well to the substrate (design review D5), as ip/esd_ladder.sp
* models it (XNWG: models/gate_well.sp, from the kit's nearest junction data, its deep n-well to
* substrate junction), with the drawn well's 6.74 x 10.36 um, at 8 GHz, tt 27 C: the well at
* 0.8 V (GATE at the common mode, 0.8 V reverse) and at 0 V. C = Im(I) / (2 pi f) from the source's
* current. doc/characterisation.md records it beside what it does to the return loss and the eye.
.include @ROOT@/models/gate_well.sp
.temp 27
.options method=gear reltol=1e-4
VW w 0 dc 0.8 ac 1
XNWG w 0 gate_well w=6.74u l=10.36u
.control
set num_threads=1
ac lin 1 8e9 8e9
let c08 = -imag(i(VW)) / (2*pi*8e9) * 1e15
echo "c_well_08_ff = $&c08"
alter VW dc=0
ac lin 1 8e9 8e9
let c00 = -imag(i(VW)) / (2*pi*8e9) * 1e15
echo "c_well_0_ff = $&c00"
.endc
.end
