clamp_loop: rail_clamp alone while its hold regulates the rail: current steps 0.4 A, 0.8 A, 0.2 A
* Design-review C3: the hold (detector, RC, inverter, 10 mm device) is a feedback loop; this bench
* steps the current that the clamp must sink and watches the regulated rail. The current comes from
* a high voltage through 100 ohm (40 V, 80 V, 20 V with 1 ns edges: 0.4, 0.8 and 0.2 A less under
* 3 %), as the HBM network is a current source to the rail. The IP's own decoupling block (design
* review E1, 315 pF) is on the rail with the clamp, as in the IP; {crail} is the rail's capacitance
* besides them (the chip's and the package's decoupling; the rows take 10 pF and 1 nF).
* The run starts at 0 V (uic): the current's first edge fires the clamp, then the hold settles it by
* 1.5 us; the steps come at 1.5 us (0.4 to 0.8 A) and 2.5 us (0.8 to 0.2 A), and it ends at 3.5 us.
* Figures, for each step k (1: up, 2: down), on a uniform 0.25 ns grid:
*   vfinal_k_v   the rail's mean over the last 100 ns before the next event (its settled value);
*   vover_k_mv   the rail's largest excursion from vfinal_k over the step's 1 us, in mV;
*   rings_k      the number of separate excursions beyond +-10 mV of vfinal_k after the step
*                (an excursion starts where |V - vfinal| rises through 10 mV); 1 is a clean step;
*   rings        the larger of the two (the clamp_loop_rings row).
.include ../ip/rail_clamp.sp
.include ../ip/decap.sp
.param crail=10p

Xdut VDD 0 rail_clamp
Xd VDD 0 decap
Crail VDD 0 {crail}
Vh VH 0 pwl(0 0 1n 40 1.5u 40 1.501u 80 2.5u 80 2.501u 20 3.5u 20)
Rh VH VDD 100

.control
set noaskquit
save v(vdd)
* steps bounded by count: at most 0.5 ns (7000 points or more), read on the 0.25 ns grid of tran's step
tran 0.25n 3.5u 0 0.5n uic
linearize v(vdd)
let v = v(vdd)
* grid index of t: t / 0.25 ns
let i1 = 6000
let i2 = 10000
let iend = 14000
let vfinal_1 = mean(v[9600,9999])
let vfinal_2 = mean(v[13600,13999])
let band = 0.01
let d1 = abs(v[6000,9999] - vfinal_1)
let d2 = abs(v[10000,13999] - vfinal_2)
let vover_1 = vecmax(d1) * 1000
let vover_2 = vecmax(d2) * 1000
let rings_1 = 0
let out = 0
let k = 0
while k lt 4000
  if d1[k] gt band
    if out eq 0
      let rings_1 = rings_1 + 1
    end
    let out = 1
  else
    let out = 0
  end
  let k = k + 1
end
let rings_2 = 0
let out = 0
let k = 0
while k lt 4000
  if d2[k] gt band
    if out eq 0
      let rings_2 = rings_2 + 1
    end
    let out = 1
  else
    let out = 0
  end
  let k = k + 1
end
let rings = (rings_1 + rings_2 + abs(rings_1 - rings_2)) / 2
echo "vfinal_1_v = $&vfinal_1"
echo "vfinal_2_v = $&vfinal_2"
echo "vover_1_mv = $&vover_1"
echo "vover_2_mv = $&vover_2"
echo "rings_1 = $&rings_1"
echo "rings_2 = $&rings_2"
echo "rings = $&rings"
.endc
.end
