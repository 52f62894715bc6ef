* junction_cap: the ladder diodes' capacitance per um of device width at 8 GHz, tt 27 C, as
* written in the ladder core (100 um, 20 fingers of 5 um, minimum L), gate overlap included:
*   hv NMOS, gate = source = bulk = 0, drain at 0.8 V (the pad's common mode, 0.8 V reverse);
*   hv PMOS, gate = source = bulk = 1.2 V, drain at 0.8 V (0.4 V reverse).
* C = Im(I) / (2 pi f) from the drain source's current at 8 GHz. The sizing tool uses both.
.lib @PDK@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.options method=gear reltol=1e-4
VN dn 0 dc 0.8 ac 1
XN dn 0 0 0 sg13_hv_nmos w=100u l=0.45u ng=20
VDDP vp 0 dc 1.2
VP dp 0 dc 0.8 ac 1
XP dp vp vp vp sg13_hv_pmos w=100u l=0.40u ng=20
.control
set num_threads=1
ac lin 1 8e9 8e9
let cn = -imag(i(VN)) / (2*pi*8e9) / 100 * 1e15
let cp = -imag(i(VP)) / (2*pi*8e9) / 100 * 1e15
echo "cj_n_ff_per_um = $&cn"
echo "cj_p_ff_per_um = $&cp"
.endc
.end
