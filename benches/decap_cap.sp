decap_cap: one decap alone between its rails at {vdd}: its capacitance and its series resistance
* VDD held at {vdd} by a source that also drives 1 V of AC; VSS on ground. Y = -I(V1) / 1 V.
* C = Im(Y) / (2 pi f) at 10 MHz (where the block is a capacitor); the series resistance
* Re(1/Y) at 1 and 2 GHz (a CDM edge's band). On the capacitance-only extraction the series
* resistance is the device card's own (the kit's gate resistance, rshg and rgo; its quasi-static
* channel adds none, and the extraction has no wiring resistance).
Xdut VDD 0 decap
V1 VDD 0 dc {vdd} ac 1

.control
set noaskquit
ac lin 1 10e6 10e6
let c_pf = -imag(i(V1)) / (2 * pi * 10e6) * 1e12
echo "decap_c_pf = $&c_pf"
ac lin 1 1e9 1e9
let r1 = -real(1 / i(V1)) * 1e3
echo "decap_esr_1g_mohm = $&r1"
ac lin 1 2e9 2e9
let r2 = -real(1 / i(V1)) * 1e3
echo "decap_esr_2g_mohm = $&r2"
.endc
.end
