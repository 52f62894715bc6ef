# Characterisation: one-device decks

The decks in char/ run with `make char` (each names its corner in its model lines; the figures are
the "name = value" lines of build/char/NAME.log). The figures below are from `make char` run in this
session, on the kit ihp-sg13g2 under $PDK_ROOT. They were run before the blocks they size, as the
design review asks (R1, R6, R9), and again after.

## Clamp device width (design-review R9): char/clamp_ion.sp (ss, 105 C) and char/clamp_ioff.sp (ff, 105 C)

sg13_hv_nmos, drain current per um of width at Vgs = Vds = 2.5 V (ss, 105 C), and off current per um at
Vds = 1.32 V, Vgs = 0 (ff, 105 C). W_min carries 1.33 A at 2.5 V; W_max leaks the clamp's 1.5 uA budget.

| L (um) | I_on (mA/um), ss 105 C | W_min (mm) | I_off (nA/um), ff 105 C | W_max (mm) |
|---|---|---|---|---|
| 0.45 | 0.265 | 5.02 | 0.0204 | 73.4 |
| 0.50 | 0.237 | 5.60 | 0.0099 | 151.6 |
| 0.60 | 0.199 | 6.67 | 0.0050 | 299.5 |
| 0.80 | 0.153 | 8.71 | 0.0040 | 377.5 |

The window is wide: the review's estimate of 0.15 to 0.5 nA/um off current was about ten times the
kit's figure at L 0.45 um. The clamp's first cut used 6.0 mm at L 0.45 um (W_min plus 20 %); it
now uses 10 mm, for the rail's first-nanosecond peak (ip/rail_clamp.sp), and leaks about 0.2 uA at ff_105c.

## Ladder junctions at HBM current (design-review R6): char/junction_iv.sp (tt, 27 C)

Forward drop of one 100 um sg13_hv drain junction (20 fingers of 5 um, minimum L), as the MOS card
models it, and with the section's Ron model (3.3 ohm N, 4.8 ohm P) added:

| device | 1 mA | 100 mA | 1.33 A | dV/dI at 1.4 A | 1.33 A with Ron |
|---|---|---|---|---|---|
| hv NMOS drain (N+/p-well) | 0.66 V | 4.64 V | 16.2 V | 5.7 ohm | 20.6 V |
| hv PMOS drain (P+/n-well) | 0.70 V | 6.30 V | 13.9 V | 2.3 ohm | 20.3 V |

What PSP does above IMAX (2.0 mA hv NMOS, 2.45 mA hv PMOS, per instance): JUNCAP2 turns linear there,
and the card's RF body network (rjundo = 5000 ohm x L / W, rbulko and rwello = 0.002 ng / W, in the
model used at rfmode = 0) puts roughly 4 kohm um in series with the junction, against 330 and 480
ohm um for the kit's ESD diodes. Writing the instance otherwise (one finger, m copies, rfmode) moves
the drop by less than 20 %. The bare MOS cards thus fail the HBM rows by a wide margin: `make
hbm-bare` (the hbm bench at tt on a copy of the design without the junction models below, all five
blocks extracted) reads vgs_peak_v 2.72 to 3.37 V, vox_peak_v 2.84 to 4.93 V and vrev_peak_v 6.05 to
9.51 V over the four zaps (a scratch run on the first-cut ladder read vgs_peak_v 6.4 to 6.8 V).

The HBM bench therefore judges the ladder on a high-current model outside the drawn core, as the
architecture's Budgets ask for the on-resistance: models/esd_junction.sp gives each section junction
the forward law of the kit's ESD diodes (sg13g2_esd.lib, diodevss_mod and diodevdd_mod: saturation
current, ideality and high-injection knee per um of edge, no capacitance), and models/diode_ron.sp
its 330 / 480 ohm um. char/esd_junction_iv.sp, 100 um of edge, tt 27 C:

| section model | 1 mA | 100 mA | 1.33 A |
|---|---|---|---|
| N+/p-well law + Ron 3.3 ohm | 0.83 V | 1.33 V | 5.53 V |
| P+/n-well law + Ron 4.8 ohm | 0.84 V | 1.45 V | 7.45 V |

This is a modelling choice, written down in doc/failures.md and in the README: the HBM figures are
as good as the kit's ESD diode data is for the drawn MOS junctions, and no better.

## Ladder capacitance (sizing-tool input): char/junction_cap.sp (tt, 27 C, 8 GHz)

| junction | bias | capacitance |
|---|---|---|
| hv NMOS drain, gate grounded | 0.8 V reverse | 0.386 fF per um of width |
| hv PMOS drain, gate tied | 0.4 V reverse | 0.327 fF per um of width |

The plan's 0.6 fF/um was high; the sizing tool takes these two numbers (Makefile, SIZING_ARGS).

## Buffer pair (design-review R1): char/pair_vgs.sp (ss, 0 C, Vds 0.4 V, W 10 um)

| L (um) | Vgs at 15 uA/um | gm/Id | Vgs, source 0.18 V up | gm/Id there |
|---|---|---|---|---|
| 0.18 | 0.562 V | 11.8 | 0.582 V | 11.8 |
| 0.24 | 0.535 V | 11.2 | 0.555 V | 11.1 |
| 0.30 | 0.523 V | 10.6 | 0.544 V | 10.5 |

The pair runs at L 0.20 um and 14 uA/um: Vgs(in) 0.563 V at ss_0c (budget 0.62 V), gm/Id near 12.

## The receiver's load (sizing-tool input): char/rx_load.sp (tt, 27 C, trim code 100)

Y(f) at RX, differential mode, of one side of the termination, the secondary stage and the buffer's
gate: at 8 GHz 44.2 ohm in parallel with 92.7 fF. `make models/rx_load.csv` writes the tool's table.

## The fast, hot, low-supply crossing (design review C6): ff, 105 C, 1.08 V, bcs passives

Each block's shortest bench, once, outside CI: `signoff sim signoff/genpadrx.toml BENCH --corner ff_105c
--at vdd=1.08` (ff_105c carries the bcs passives), on the schematic with the estimated wire loads of
design review C4, before the layouts (the clamp's rows after its repair). No row missed and no block stopped working there, so the case is
recorded here and not kept as a corner.

| block | bench | figures at the crossing | row |
|---|---|---|---|
| cml_buffer, tail_mirror | buffer | gain 6.53 dB, f-3dB 8.54 GHz, Cin 68.5 fF a side, I_tail 1008.9 uA, V(TAIL) 0.369 V | gain >= 6.02 dB: met, 0.51 dB to spare (the least margin of the crossing) |
| esd_ladder, rx_term | sparam | return loss 21.01 dB to 8 GHz (8.95 dB to 12 GHz), IL at 8 GHz -2.52 dB, termination at 8 GHz 51.5 / 44.7 / 40.6 ohm (codes 000 / 100 / 111), pair 505.6 uA | met |
| whole path | prbs | eye 166.8 mV, 0.990 UI; I_tail 1011.4 uA | met (ss_105c_bcs reads 165.9 mV on the same netlist) |
| rail_clamp (repaired for design review C1 to C3), ladders | ramp, release, leak (`--schematic`, so the clamp's and the core's schematics) | ramp to 1.08 V in 1 us: 0.041 mA peak; a 10 ns power-up to 1.08 V: 0.205 uA at 5 us; leakage 0.258 uA, clamp gate 0.45 uV | met |

## The drawn core's wiring on the ladder nodes (sizing-tool input, design review C4)

`signoff extract signoff/esd_ladder_core.toml esd_ladder_core` (capacitance only), each tap's capacitors
summed (to VDD, VSS and the neighbouring taps), with the widths of models/ladder_values.sp as now written
(sized over 0.1 to 12 GHz with 35 % of the diode capacitance at the pad node; doc/failures.md, the 12 GHz
stretch) and the core as now drawn:

| node | extracted wiring (fF) | tap link (models/tap_wire.sp) | pad | node total | the tool's --cfixed |
|---|---|---|---|---|---|
| 1 (T1) | 81.2 | 3.9 | 40 | 125.1 | 125 |
| 2 (T2) | 65.6 | 2.6 | | 68.2 | 88 |
| 3 (T3) | 44.9 | 2.6 | | 47.5 | 44 |
| 4 (T4, RX, GATE) | 61.4 + 0.8 + 3.6 | 2.6 | | 68.4 | 54 |

The wiring follows each tap's width, about 0.14 fF per um of diode width and some 15 fF a tap besides (the
width's part some 40 % of the junctions' own capacitance), most of it between each finger's Metal1 drain
and its neighbours' sources inside the kit's device (at an earlier drawing, 63.6 of T1's 108.8 fF went to
VDD and 38.7 to VSS); a drawing pass that took the Metal2 strips and landing pads off the drains moved T1
by 3 %, and drawing each device as one slot of 20 um fingers by 8 % (doc/failures.md). The tool's inputs
were taken from the core drawn at its first split at 12 GHz (T1 80.9, T2 85.7, T3 41.5, T4 47.1 fF, 124.8,
88.3, 44.1 and 54.1 fF a node, rounded) and the core redrawn at the widths they give. The tool's optimum
is flat, and its split moves wherever the inputs move: the new extraction reads within 1 fF at node 1 but
20 fF under at node 2 and 14 fF over at node 4, and one more pass on it (125, 68, 48, 68 fF) would move
about 75 fF of diode from node 4 to node 3. So the iteration stops here. On the drawn figures the tool's
model at the written widths and inductors reads 12.33 dB to 8 GHz and 11.32 dB to 12 GHz at tt, against
the 12.23 dB it printed over the whole band; the simulated figures are those of the extraction itself
(doc/failures.md).

The return loss with both drawn cells extracted is in the README (signoff run).

## GATE's n-well (design review D5): char/gate_well_cap.sp (tt, 27 C, 8 GHz)

The VDD-to-GATE string's second diode has GATE as its n-well. The drawn well is 6.74 x 10.36 um
(69.8 um2, 34.2 um of edge; `make layout` prints it and checks it against XNWG in ip/esd_ladder.sp). Its
junction to the substrate is models/gate_well.sp, from the kit's nearest data (ddnwpsub in its
diodes.lib, the isolation box's outer junction, at xd = 0): two current diodes behind the kit's series
resistances (7.16 kohm for the area, 292 ohm for the edge) with its high-injection knee, and three charge
diodes that carry no current. A dc sweep of the model alone (this session) reads 0.28 mA at 1 V forward
and 3.4 mA at 2 V.

| bias on the well | capacitance |
|---|---|
| 0.8 V reverse (GATE at the common mode) | 20.06 fF |
| 0 V | 26.63 fF |

What it does (prbs and sparam at every corner, all five blocks extracted, the tail at 1.5 mA): with the
well, the signoff run; without it, `signoff sim` of the same benches on the same netlists with XNWG taken
out, run in this work before the final model (an earlier cut with the same charge diodes read the same
figures as the signoff run with the well, to the digits shown). The HBM line: `signoff sim hbm --at
zap=1` at tt and ss_0c, on a copy without XNWG, against the signoff run.

| figure | with the well | without | where |
|---|---|---|---|
| eye height | 189.39 mV | 192.30 mV | ss_105c_bcs (the worst) |
| eye height | 239.87 mV | 244.32 mV | tt |
| return loss to 8 GHz | 13.47 dB | 13.47 dB | ss_105c (the worst) |
| return loss to 12 GHz | 11.24 dB | 11.57 dB | ff_105c (the worst) |
| HBM gate stress, zap 1 | 1.587 / 1.661 V | 1.586 / 1.661 V | tt / ss_0c (hbm --at zap=1) |

The well's 20 fF sits behind Rs on the gate, so it costs the eye about 3 mV and the 12 GHz return loss
0.33 dB, and leaves the 8 GHz worst alone; in a zap it carries milliamperes at most and moves no figure.

## rppd noise (the noise view, design review D7): char/rppd_noise.sp (tt, 27 C)

The signoff notes warn to check that poly resistors make noise where noise matters. The kit's rppd is
an r3_cmc OSDI model; the deck drives one resistor of each kind that sets the front end's noise from a
current source and reads .noise's density at its node against sqrt(4kTR), R from the operating point
(Sparse solver: .noise refuses KLU):

| resistor | R | density / sqrt(4kTR), 20 MHz | at 5 GHz |
|---|---|---|---|
| termination's fixed leg (w 10 um, l 2 um, no DC current) | 58.94 ohm | 1.000 | 1.000 |
| buffer load (w 3 um, l 6.2 um, at its 0.75 mA) | 558.5 ohm | 1.003 | 1.000 |

So rppd makes thermal noise at 4kT/R, with 0.3 % of excess (r3_cmc's body 1/f noise) in the load at
20 MHz. In the noise bench itself (benches/noise.sp at tt, ngspice's per-device output with
pts_per_summary, run once on a copy of the bench's deck), at the output, 1 GHz / 5 GHz, nV/sqrt(Hz):

| device | its noise at the output | of which |
|---|---|---|
| Rsp, one 50 ohm source resistor (ideal) | 1.392 / 0.907 | thermal 1.392 / 0.907 |
| the P side's fixed termination leg (rppd, 59 ohm) | 1.398 / 0.835 | body thermal 1.312 / 0.784, each head's resistance 0.341 / 0.204, 1/f 0 |
| one buffer load (rppd, 560 ohm, at OUT_P) | 2.444 / 1.783 | body thermal 2.392 / 1.745, heads 0.353 / 0.258, 1/f 0.026 / 0.009 |
| one secondary Rs (rppd, about 76 ohm, RX_P to GATE_P) | 3.599 / 2.428 | body thermal 3.157 / 2.129, heads 1.223 / 0.825 |
| the whole output (onoise_spectrum) | 9.341 / 6.552 | the devices' powers add up to it |

Grouped, as shares of the output noise power at 1 GHz / 5 GHz: the buffer's pair 46 / 49 %, the two
secondary Rs 30 / 28 %, the buffer's loads 14 / 15 %, the termination's legs 5 / 4 %, the source
resistors 4 / 4 %, the rest (line segments' loss, trim switches, ladder diodes, buses) 1 %. The tail
mirror and the clamp move both outputs alike and give nothing differential.

## Field-induced CDM over package sizes (design review E2): benches/cdm.sp at tt, `make cdm-dies`

The cdm bench's package is two deck parameters: cdie, the device's capacitance to the field plate, and
cdec, the chip's decoupling from VDD to VSS. Their defaults are the bench's die as before: cdie 3.835 pF,
the sum of the per-net shares that the deck had (VSS 2.5 pF, VDD 1.0 pF, each pad 0.15 pF, the on-die
nets 35 fF; the deck's header called it 4.0 pF in all), and cdec 10 pF. Another cdie keeps each pad's
own 0.15 pF and the on-die nets' 35 fF, and shares the rest, the supply planes, between VSS and VDD as
the small package does (2.5 : 1.0); the window grows to 10 time constants of the discharge, (47 + 1 ohm)
x cdie, where that passes 3 ns. `signoff sim signoff/genpadrx.toml cdm --corner tt` printed the same
figures, every one of the eight runs to the printed digit and the same spec/values.csv, on tree 685bdc6
and with the parameters (and again with the rating mode added): the TC 250 rows read vox 2.9896 V and
vrev 8.7182 V at worst as before. At 55 pF a window of 53 ns in place of 26.5 ns gave the same figures
(-250 V through PAD_P, every printed digit).

`make cdm-dies` runs the bench at tt for each die (one `signoff sim` a die, `--at cdie=... --at
cdec=10p`) and writes build/cdm-dies.md, with TC 500 too; `make cdm-dies CDM_CDEC=...` re-runs it with
another decoupling. A CDM row missed at another die is a result of the table, not a failure of the
target. Its run on this tree (the ladder weighted to the pad and the decoupling block in, design review
E1), all six blocks extracted, the chip's decoupling 10 pF beside the IP's 315 pF, TC 250 (the rows'
limits: vox at most 3.0 V, vrev at most 5.0 V):

| die to the plate | basis | discharge | peak pin current | vox_peak_v | vrev_peak_v | command (signoff sim signoff/genpadrx.toml cdm --corner tt ...) |
|---|---|---|---|---|---|---|
| 3.835 pF | the cdm bench's die (small die, small package) | +250 V, PAD_P | 3.225 A | 2.262 V | 4.102 V | `--at cdie=3.835p --at cdec=10p` |
| 3.835 pF | the cdm bench's die (small die, small package) | +250 V, PAD_N | 3.225 A | 2.276 V | 4.157 V | `--at cdie=3.835p --at cdec=10p` |
| 3.835 pF | the cdm bench's die (small die, small package) | -250 V, PAD_P | 3.22 A | 2.427 V | 4.721 V | `--at cdie=3.835p --at cdec=10p` |
| 3.835 pF | the cdm bench's die (small die, small package) | -250 V, PAD_N | 3.22 A | 2.433 V | 4.669 V | `--at cdie=3.835p --at cdec=10p` |
| 6.8 pF | JS-002's small verification module (mid-size package) | +250 V, PAD_P | 3.617 A | 2.377 V | 4.58 V | `--at cdie=6.8p --at cdec=10p` |
| 6.8 pF | JS-002's small verification module (mid-size package) | +250 V, PAD_N | 3.616 A | 2.386 V | 4.643 V | `--at cdie=6.8p --at cdec=10p` |
| 6.8 pF | JS-002's small verification module (mid-size package) | -250 V, PAD_P | 3.609 A | 2.664 V | 5.462 V | `--at cdie=6.8p --at cdec=10p` |
| 6.8 pF | JS-002's small verification module (mid-size package) | -250 V, PAD_N | 3.61 A | 2.675 V | 5.403 V | `--at cdie=6.8p --at cdec=10p` |
| 55 pF | JS-002's large verification module (large package, an AI accelerator's) | +250 V, PAD_P | 4.625 A | 2.824 V | 6.362 V | `--at cdie=55p --at cdec=10p` |
| 55 pF | JS-002's large verification module (large package, an AI accelerator's) | +250 V, PAD_N | 4.623 A | 2.831 V | 6.437 V | `--at cdie=55p --at cdec=10p` |
| 55 pF | JS-002's large verification module (large package, an AI accelerator's) | -250 V, PAD_P | 4.602 A | 3.28 V | 7.897 V | `--at cdie=55p --at cdec=10p` |
| 55 pF | JS-002's large verification module (large package, an AI accelerator's) | -250 V, PAD_N | 4.603 A | 3.304 V | 7.821 V | `--at cdie=55p --at cdec=10p` |

The head (5 nH, 47 ohm, fitted on the small module's peak) is kept at every die, so the larger dies are
the same tester's head on a larger capacitance: the peak current grows less than the charge (3.23, 3.62
and 4.63 A at +250 V for 3.835, 6.8 and 55 pF: the head's resistance and inductance limit it). The
stresses grow with the current: on the bench's die both rows hold (2.43 and 4.72 V at worst); at 6.8 pF
vrev passes 5.0 V in the negative discharges (5.46 V, 3.61 A), and at 55 pF both rows miss (3.30 and
7.90 V, 4.60 A), where the rail in the discharge reads 3.76 V against 1.97 V on the bench's die
(vrail_peak_v, -250 V through PAD_P). So the IP's CDM capability is a current, the rating below (3.42 A):
a package whose TC 250 drives more than that through a pin needs more of the chip's decoupling or a
lower TC. At TC 500 the worst figures are vox 3.17, 3.45 and 4.34 V and vrev 8.13, 9.44 and 13.27 V for
the three dies (the same runs). Before the redesign (tree 685bdc6, the ladder at 35 % on the pad node,
no decoupling block; the same command) the worst at TC 250 were vox 2.99, 3.005 and 3.26 V and vrev
8.72, 9.41 and 10.85 V. Not modelled: the field plate's own capacitance to the ground plane, in series
with the die, which matters most at 55 pF; the head was not checked against JS-002's large module.

## The CDM rating (design review E2): bench cdm_rating, benches/cdm.sp with rate = 1

The highest peak pin current at which all four discharges (PAD_P and PAD_N, both polarities) keep vox at
most 3.0 V and vrev at most 5.0 V: a bisection over the TC between 0 and 1000 V in six steps (15.625 V,
the first at 500 V) on the two discharges that fail first (-TC through PAD_P, then PAD_N), the other two
at the TC found, and the whole set one step lower while one fails (the deck's header). The rating is the
peak pin current (full bandwidth) at the highest TC that held, of the discharge that failed at the lowest
TC that failed. The stretch row cdm_rating asks 6.4 A, the cdm bench's peak current at TC 500.

On this tree (the ladder weighted to the pad, the decoupling block in; design review E1), the signoff
run's cdm_rating (all six blocks extracted, 10 runs a corner): 3.42 A at TC 265.625 V at every corner
(3.4217 to 3.4230 A), limited by -281.25 V through PAD_P (vrev 5.16 V at ss_105c_bcs, 3.62 A); at the TC
that held the least margin is vrev 4.94 V (ss_105c_bcs, -265.625 V through PAD_P). The TC 250 rows are
therefore met with one 15.625 V step to spare, and the aim, 6.4 A, asks about twice the current.

Before the redesign (tree 685bdc6, the ladder at 35 % on the pad node and no decoupling block), the
rating read as follows. `signoff sim signoff/genpadrx.toml cdm_rating --corner tt --out build/sim_cdmr`
(all five blocks extracted; under /usr/bin/time): rating_a 1.1787 A at rating_tc_v 93.75 V, 10 runs, 44.1 s user and
1.6 s sys. The runs: -500, -250, -125 V fail through PAD_P (vrev 14.62, 8.72, 5.59 V); -62.5 and -93.75 V
hold through both pads (vrev 4.77 V at -93.75 V through PAD_P); -109.375 V fails through PAD_P (vrev
5.18 V, 1.378 A; vox 2.45 V); +93.75 V holds through both pads (vrev 4.17 V). The reverse stress limits
it. The descent was run once, on a copy of the deck in build/ with the subset reversed (the positive
discharges first, which fail last): the bisection found 125 V on them, -125 V through PAD_P failed
there, the whole set one step lower failed again (-109.375 V through PAD_P), and held at 93.75 V: the
same 1.1787 A, in 15 runs (62.5 s user, 1.0 s sys).

At the other four corners (`signoff sim signoff/genpadrx.toml cdm_rating --corner
ss_0c,ss_105c,ff_105c,ss_105c_bcs -j 2`, 10 runs a corner, 130.7 s user and 1.7 s sys for the four) the
rating is the same TC, 93.75 V, and 1.1782 (ss_0c), 1.1789 (ss_105c), 1.1794 (ff_105c) and 1.1782 A
(ss_105c_bcs), each limited by -109.375 V through PAD_P (vrev 5.20 to 5.44 V); the least margin at the
TC that held is at ss_105c_bcs, vrev 4.99 V at -93.75 V through PAD_P. So the row adds about 180 CPU s
to `signoff run` at its five corners.

The same bench on the other dies, before the redesign (`signoff sim signoff/genpadrx.toml cdm_rating --corner tt --at cdie=...`):

| die to the plate | rating_a | rating_tc_v | the next step up (failed) | CPU s (user + sys) |
|---|---|---|---|---|
| 3.835 pF (the bench's) | 1.179 A | 93.75 V | 1.378 A, vrev 5.18 V (-109.375 V, PAD_P) | 45.7 (10 runs) |
| 6.8 pF | 1.095 A | 78.125 V | 1.318 A, vrev 5.08 V (-93.75 V, PAD_P) | 40.5 (10 runs) |
| 55 pF | 1.106 A | 62.5 V | 1.392 A, vrev 5.14 V (-78.125 V, PAD_P) | 144.4 (9 runs) |

So the capability in amperes is about the same on the three dies: each holds at 1.10 to 1.18 A and fails
at 1.32 to 1.39 A, the reverse stress through PAD_P at the negative TC every time. The 15.625 V step is
0.2 A of pin current at 3.835 pF (0.29 A at 55 pF), a sixth of the rating as built: the three ratings
differ by less than one step.

## Sign-off time (design review D1)

Each bench's share of `signoff run signoff/genpadrx.toml`, from `make cost` (every bench at its rows'
corners and conditions, as the run runs it, one `signoff sim` a bench under GNU time, 4 jobs; CPU seconds,
user plus sys of the simulators and scripts), on the tree before design review D7's benches (2357f57; all five blocks
extracted, the ladder core and the clamp merged):

| bench | runs | CPU s |
|---|---|---|
| model (block runs, fits, the model in Icarus, and the transistors' PRBS7) | 5 corners | 622 |
| prbs | 5 corners | 500 |
| hbm | 5 corners x 4 zaps | 457 |
| zap_powered | 5 corners x 2 zaps | 205 |
| clamp_loop | 5 corners x 2 rails | 32 |
| sparam | 5 corners | 28 |
| power | tt | 21 |
| release_search | 5 corners | 18 |
| offset | tt, 30 samples | 18 |
| leak | 5 corners | 13 |
| release_os | 5 corners | 11 |
| ramp | 5 corners | 10 |
| release | 5 corners | 10 |
| buffer | 5 corners | 7 |
| **all rows** | | **1952** |

The whole signoff run of that configuration took 2364 CPU s (2344 user, 20 sys; 502 s on 8 cores): the rows
above, and the rest, about 410 s by difference (not timed apart): the two planted faults (each runs the
benches of its copy again; the loads-halved buffer's copy runs the model bench at every corner) and the
netlists. The five block configurations
took 82 (esd_ladder_core), 123 (rail_clamp, its layout fault included), 27 (rx_term), 31 (cml_buffer) and
62 s (tail_mirror). The prbs bench is 100 s a corner where it was 38.5 s at tt with only the core and the
clamp drawn: the drawn termination, buffer and mirror were extracted one device a finger in that run (the
mirror's 128 fingers among them) and were not merged. The model bench runs the prbs deck again on the
transistors at each corner for its eye error (the prbs bench's own run takes 100 s a corner; the model
bench 124 s a corner in all).

With design review D7's benches (the clean-clone CI of tree 2a766b9, `signoff run
signoff/genpadrx.toml` with four simulations at once): each run's time from its folder's files (from
its deck's writing to its last output; one ngspice thread a run, so about its CPU time), summed a
bench. Not `make cost`, which was not run on this tree:

| bench | runs | s |
|---|---|---|
| prbs | 5 | 794 |
| hbm_rating | 5 | 563 |
| hbm | 60 | 434 |
| poweroff | 10 | 402 |
| hbm_degraded | 60 | 395 |
| model | 5 | 318 |
| cdm | 40 | 310 |
| sparam | 5 | 105 |
| zap_powered | 10 | 78 |
| offset | 30 | 30 |
| clamp_loop | 10 | 27 |
| power | 5 | 22 |
| release_search | 5 | 12 |
| noise | 5 | 11 |
| leak | 5 | 5 |
| buffer | 5 | 4 |
| ramp | 5 | 4 |
| release | 5 | 4 |
| release_os | 5 | 3 |
| **all rows** | | **3522** |

The whole .ci/run of that tree took 80.7 CPU-minutes (4781 s user, 60 s sys, 26 min 56 s of wall time on
8 cores): the rows above, the two faults (198 s of wall time, their copies' builds and benches), the six
configurations' netlists, layouts, DRC and LVS, pytest and `make touchstone`.

The views of design review D7, measured in their own work (`make cost COST_BENCHES="noise sparam"` on
the same tree, 4 jobs, user plus sys; not in the table above, which is the last signoff run's): the
noise bench at its two rows' five corners 25 CPU s (ngspice 1.0 to 2.4 s a corner, the rest signoff's
netlists), the sparam bench 81 CPU s in the same measurement (its operating points at ss_0c and ff_105c
go through dynamic gmin stepping: 30 and 20 s of ngspice there, against 1.3 to 1.8 s at the other
three). `make touchstone` (the sparam bench at five corners, the touchstone bench at two) took 85 CPU s.

Two levers taken for design review D7's benches (this tree, each compared at tt on the same netlists
before it was taken; `signoff sim`, all five blocks extracted):

- **KLU as the linear solver** (signoff/genpadrx.toml, [spice] options, in place of ngspice's default
  Sparse 1.3): sparam, leak, release_search, clamp_loop, power, buffer and offset (30 samples) print the
  same figures to the last printed digit; ramp, release and release_os differ in the fifth digit of the
  clamp's sub-nA end current (0.00086346 against 0.00086348 uA); prbs reads the same eye (239.87 mV,
  0.9749 UI) in 73 s of ngspice against 96 s; one hbm zap the same figures in 16.6 s against 33 s. The
  noise bench selects Sparse itself (KLU refuses .noise).
- **The HBM deck's largest time step 2 ns** (it was 0.25 ns; the output grid that the late rail and the
  on-time are taken on stays 0.25 ns): with KLU, one zap takes 3 to 7 s. Against the 0.25 ns step, at tt
  (zaps 1 to 4), ss_0c and ff_105c (zaps 1 to 4) and the powered zaps 1 and 2 at the same three corners,
  every peak agrees to 0.03 %, vrev_peak_v in zap 2 to 0.2 % (2.5476 against 2.5432 V at tt), and the
  clamp's on-time to 0.2 % where it lasts hundreds of ns. prbs was tried the same way and not taken: a
  5 ps largest step (from 2 ps) moved the eye by 0.46 mV (239.41 against 239.87 mV at tt).

With design review E1 to E5 (the ladder weighted to the pad, the decoupling block, the CDM rating, the
tail at VCM 0.75 V, the buffer merged device by device; the clean-clone CI of tree a3e402c on this
session's machine, `signoff run signoff/genpadrx.toml` with four simulations at once), by the same
measure (each run's time from its folder's files, summed a bench; `make cost` was not run):

| bench | runs | s |
|---|---|---|
| hbm_rating | 5 | 317 |
| prbs | 5 | 283 |
| poweroff | 10 | 184 |
| hbm_degraded | 60 | 175 |
| cdm_rating | 5 | 170 |
| model | 5 | 168 |
| hbm | 60 | 163 |
| cdm | 40 | 141 |
| zap_powered | 10 | 71 |
| sparam | 5 | 40 |
| clamp_loop | 10 | 20 |
| power | 5 | 12 |
| offset | 30 | 10 |
| release_search | 5 | 8 |
| noise | 5 | 6 |
| buffer | 5 | 3 |
| tail_vcm, release_os, leak, release, ramp | 5 each | 2 each |

In all 1780 s for the rows (the faults' copies not counted); the whole .ci/run took 47.6 CPU-minutes
(README, Sign-off time). The machine differs from the one that measured the table above (design review
E6), so the two tables are not to be compared bench by bench.

