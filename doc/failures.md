# Design failures

Each failure met while designing genpadrx, with its cause and fix. Runs are `signoff sim` on the
schematic unless a scratch deck is named.

## Ladder and secondary stage

- **The MOS junctions cannot carry HBM current in the kit's models.** With the ladder as planned,
  a scratch whole-IP HBM run at tt read vgs_peak_v 6.4 to 6.8 V in all four zaps (row 3.0 V).
  Cause: PSP's JUNCAP2 turns linear above IMAX (about 2 mA an instance) and the card's RF body
  network (rjundo = 5000 ohm x L / W, rwello = 0.002 ng / W) puts about 4 kohm um in series: 16 V at
  1.33 A for 100 um (char/junction_iv.sp). No way of writing the instance (one finger, m copies,
  rfmode) moved it by more than 20 %. Fix: the HBM figures are judged on each junction's high-current
  forward law from the kit's ESD diode data, outside the drawn core (models/esd_junction.sp), with
  the on-resistance models of the plan (models/diode_ron.sp); see doc/characterisation.md. With ideal
  diodes in place of the junctions the same scratch run read about 1.1 V.
- **The junction I-V deck first showed 27 V of reverse breakdown.** Cause: the current sources were
  written the wrong way round. Fix: `IN dn 0` and `IP 0 dp`.
- **`.param ln=` failed with "Undefined parameter [l]".** Cause: `ln` is an ngspice function. Fix:
  another name.
- **A 10 um secondary P diode let GATE - VSS reach 3.08 V in zap 1** (scratch run, ideal diodes).
  Fix: 20 um.
- **The two-diode string leaked 0.8 uA a leg at ff_105c, 1.32 V** (leak bench), against the ladders'
  0.3 uA budget. Cause: each "diode" was a PMOS with gate, source and bulk on its n-well and drain on
  the anode, a diode-connected transistor whose channel conducts at 0.26 V a device. Fix: source and
  drain both on the anode, gate and bulk on the n-well, so only the junctions conduct: the ladders and
  secondary now leak 0.06 uA at ff_105c (scratch copy of the leak bench without the clamp).
- **The plan's diode capacitance per um was high.** char/junction_cap.sp gives 0.386 fF/um (hv NMOS
  drain at 0.8 V) and 0.327 fF/um (hv PMOS drain at 0.4 V reverse) against the plan's 0.6; the sizing
  tool takes the measured figures, and the same 480 fF buys 563 um of NMOS and 804 um of PMOS edge a leg.
- **The sizing tool's first --write gave 1 um devices.** Cause: a stray 1e-6 in the conversion from
  capacitance to edge (F over F per um is already um). Fix: removed; the test that compares the
  committed values with a fresh --write now guards the file.

## Rail clamp

- **A single inverter tripping at 0.3 VDD cannot lift the clamp gate.** A trip near 0.3 VDD needs a
  PMOS about 100 times weaker than the NMOS; with 4u/1u against 200u the rail reached 5.6 V at 2 ns
  (scratch, ss_105c), the gate lifted only through its own gate-drain capacitance. Fix: PMOS 400u,
  NMOS 1500u, trip 0.43 to 0.49 VDD; the ramp still draws only the capacitor's charging current,
  because the PMOS cannot lift the 20 pF gate while VDD is below 0.6 V.
- **A three-inverter driver starts in the off state.** Its first node starts at 0, the second goes
  high and holds the clamp gate low; the rail reached 7.4 V at 1.5 ns (scratch). Fix: one stage.
- **A hold gated by the clamp gate has almost no window.** 2u/1u, 4u/1u and 1.2u/2u latch after a
  10 ns power-up at ff, 0 C, wcs; 1u/2u lets go only after 0.73 us. 1u/3u lets go, but then cannot
  hold through the HBM decay: as the current falls, the gate falls below VDD, the hold weakens, the
  RC node creeps up and the rail rises late (5.3 V in zap 1 at tt, whole-IP hbm bench). Fix: a
  rail-level hold (two hv NMOS in series: one gated by a PMOS-diode detector of the rail, one by a
  second, PMOS-strong inverter on RC), so the clamp regulates the rail near 1.75 to 2.15 V in the
  tail and lets go after a power-up to 1.32 V (up to 1.45 V at ff_105c).
- **The detector hold in series with the CG-gated one still let go** as CG fell to near the clamp's
  threshold in the tail (rail 3.1 to 3.4 V late, scratch, tt). Fix: gate the series device by EN.
- **A detector with a VDD-gated pull-down drew 0.6 uA at ff_105c.** Fix: its pull-down gated by EN,
  so nothing flows at DC once the clamp is released.
- **A stronger hold (XME 4 um, XMD 10 um) latched after a power-up at ff_105c**, RC at 0.64 VDD and
  93 uA drawn, the main PMOS in subthreshold balancing R. Fix: 2 um and 4 um.
- **The rail overshot to 3.2 V in the zap's first 0.2 ns at ss_105c** (vox 3.97 V): CG lagged the
  edge. A 1000 um inverter PMOS brought it only to 2.98 V. Fix: a 15 pF MIM from VDD to CG (the kick)
  and a 10 mm clamp: 2.15 V.
- **The kick made the ramp fail** (3.2 mA at ff_0c_wcs): coupling lifted CG before the inverter's
  NMOS turns on. Fix: a 5.3 kohm rppd bleed from CG to VSS: 0.083 mA.

## Termination, buffer and mirror, and the thin-oxide fixes of zaps 1 and 4

- **500 ohm loads gave a gain of 1.96 at ff_105c.** Cause: best-case resistors and lower gm/Id hot.
  Fix: 560 ohm loads, spending bandwidth margin.
- **A plain hv diode mirror came out 7 % short at ss_0c** (640 um / 2 um; 13 % at 320 um). Cause:
  the reference at Vds 0.9 V against a tail at 0.24 V, so their drain-induced threshold shifts
  differ. Fix: a 5 kohm level shift in the reference's drain, so both sit near the same Vds.
- **A shorter or wider tail (L 1 um, 128 um a unit) read +7 to +30 % at ff_105c.** Cause: its lower
  Vgs under the fixed 0.5 V shift starved the reference of Vds. Fix: L 2 um, 64 um a unit.
- **The operating point fell back to gmin stepping with rppd "vmax" warnings.** Fix: .nodeset on
  IREF, TAIL and the outputs in the buffer and offset benches.

- **An off trim switch's gate sat at VDD in zap 4** while RX was pulled below VSS: 3.15 V (tt) to
  3.36 V (ss_105c_bcs) gate to drain in the first 10 ns. Fix: the trim inverters run from VCM, so an
  off switch's gate sits on its source (Vgs 0) and an on switch's at VSS; 0.76 V or less now.
- **The pair's gate to bulk reached 3.5 to 4.0 V in zap 1**: the secondary's P diode held the gate
  one drop above a rail 2.6 to 3.2 V up. Fix: a two-diode string GATE to VSS (GV, 20 um of edge):
  2.5 to 2.66 V; 11 fF on the gate, 8 nA a leg at ff_105c.
- **The VDD-to-GATE string was too weak in zap 4** (10 um of edge, 96 ohm: VDD - GATE 3.06 V at
  ss_105c_bcs). Fix: 20 um of edge, 2.66 V.

## Ladder core layout

- **DRC: 60 Metal2 shapes off the 5 nm grid (3.1 metal2_drw_Offgrid)** on the first draw
  (`signoff run signoff/esd_ladder_core.toml --only drc`). Cause: the via stacks were centred at
  (x1 + x2) / 2 and the drain strips set at a fifth of a 5.02 um finger, odd nanometres. Fix: every
  computed centre and strip edge in layout/draw.py is rounded down to 10 nm; DRC then found nothing.
- **LVS could not start: "cannot work out the size {lad_wn1}".** Cause: the core's widths are
  parameters set in models/ladder_values.sp, which is not one of the schematic's files. Fix, with no
  change to the netlist: the configuration's schematic lists models/ladder_values.sp before
  ip/esd_ladder_core.sp; the match then passed at the first try (289 devices, Rs 4 x 0.9 um).
- **DRC: 1922 Via1, Via2, Via3 and Via4 cuts each too close (V1.b1 .. V4.b1)** when the VDD and VSS
  rails' stacks were first drawn (`signoff run signoff/esd_ladder_core.toml -j 2`). Cause: the rails'
  solid stacks set their cuts at the single-via space, 0.22 um; the kit asks 0.29 um in an array of more
  than 3 x 3 cuts. Fix: the rail stacks' Via1..4 at 0.29 um space (816 cuts a level, still 3.3 A at the
  cell's pulse rule); the drains' stacks, one or two columns wide, keep 0.22 um. DRC then found nothing.
- **The inner slots' tie rings had no rated path to their rail** (three ringed slots a polarity: the
  inner two reached the rail stack only over 0.6 um Metal1 sides). Widened Metal1..5 sides between the
  columns would have needed 5 to 11 um each at the pulse rule (about 1 A of section 1's inner slots),
  beyond the 80 um width. Fix: one slot a device with fingers of at most 20 um, so every ring's outer side
  lies on its rail's stack, deepened to 5.8 um (`make layout`: least 2.00 A for a 1.33 A share; 65.2 x
  68.5 um; +20 % widths 71.5 um wide, was 82.4). First draw stopped: klayout's Shapes has no each_inside.
- **The tie rings' contacts were not rated for HBM** (one row a side; the last pass's rough count for
  section 1's P ring, 250 to 300 contacts, is 0.75 to 0.9 A at ten times JMAXCNT for a 1.33 A share). Fix: each ring's outer Activ widened under its rail's
  stack with a Cont array there, counted a column (`make layout`: least 944 contacts, 2.83 A). The first
  array, 0.18 um both ways, failed DRC (`signoff run signoff/esd_ladder_core.toml -j 2`: 2 of Cnt.b1,
  0.20 um in one direction in arrays over 4 x 4); 0.20 um between rows then passed.
- **A capacitor-only net by Rs, and the whole IP's operating point failing at ss_0c** (`signoff extract
  signoff/esd_ladder_core.toml esd_ladder_core`: net_59_23_19_65, 0.1 fF to RX and GATE and 0.4 fF to VSS, tied
  by signoff's Rfloat0 of 1e15 ohm; `signoff sim signoff/genpadrx.toml sparam|prbs --corner ss_0c`: gmin and
  source stepping failed, transient op). Cause: not a substrate island. The net is Rs's own poly body (Magic's
  flat.ext: node a_11846_3930#, type pres, 4 x 0.9 um at the PCell's origin), which the kit's Magic joins to
  nothing; the rail clamp's five rppd bodies give its five Rfloat nets the same way. A substrate tie can't
  remove it, and Rs's bulk already extracts as VSS. Scratch decks (build/corelay5): sparam's deck converges with
  the body's capacitors removed, folded half onto each head, or tied by 1e12 ohm (il_8g_db -1.470 dB, against
  -1.512 from the transient op); prbs's still fails without the body, and converges only once the core's
  extracted junction areas (as, ad, ps, pd) are dropped. Open, no layout fix yet.

## Benches

- **`meas` prints its own "name = value" line, which signoff reads as a figure.** Fix: figures are
  computed with vector operations (vecmax, mean over a linearised window, interpolation) and echoed.
- **In .control, `>` is an output redirection**, so `let a = b > c` wrote a file. Fix: `gt`.
- **Vectors made with `let` vanish once the next analysis opens a new plot.** Fix: echo each figure
  in the plot that made it.
- **ngspice's control language has no sum().** Fix: mean() over a fixed index range of a linearised
  vector (power bench).
- **Two `signoff sim` runs of the same bench at once collide.** Fix: each worker its own --out.
- **benches/eye.py read an inverted output as an eye** (found by tests/test_eye.py, design review C8):
  a PRBS's correlation off its peak is slightly negative, so an inverted output still had a positive
  maximum, and the eye read about -200 mV high and 1.0 UI wide. Fix: the peak must outweigh the deepest
  trough, or the script exits. A text file stopped it with a traceback; it now exits with a message.

## Clamp repair (C1 to C3)

- **The clamp did not fire in a powered zap** (design-review C1; zap_powered, tt, zap 1: rail
  3.60 V, pad 5.10 V, gate to bulk 2.89 V, as the review read). Cause: RC starts at VDD, so the
  inverter's 1500 um NMOS holds CG down against the kick. First try: an edge trigger (P held by
  1 pF, 20 kohm to VDD; a PMOS lifts TG; a 200 um NMOS pulls RC down): the clamp then fired
  (on-time 256 ns) but the rail still peaked at 3.58 V, because the rail rises 2.3 V in the first
  0.5 ns and RC came down only at 0.6 ns (400 um and a 1 pF cap from VDD to TG: still 3.61 V).
  Fix: 40 ohm in the inverter NMOS's source (XRS), so the kick's tens of mA lift CG within the
  edge whatever RC does (20 ohm: 2.83 V, 40 ohm: 2.76 V rail, 4.30 V pad, tt); the edge trigger
  stays, to hand the clamp to the hold once the edge is over.
- **The hold latched from a 10 ns power-up above 1.45 V at ff_105c** (design-review C2;
  release_search, 0.05 V steps). Fix: the hold's detector device XMD 4 um to 2 um: lets go up to
  1.62 V at ff_105c (release_search, steps from the corner's supply). 1 um gave 1.85 V but lifted the regulated rail in the HBM tail to 2.68 V
  (hbm, ss_105c_bcs, zap 1; the stretch row is 2.5 V); 2 um reads 2.29 V there.
- **release_search's first runs overwrote one another** (four variants of the clamp run at once
  under one deck name in build/clampfix). Fix: each scratch run its own file name.

## Clamp layout

- **draw.py's errors passed as success under klayout** (`klayout -zz -r`, 0.30.8): `sys.exit("message")`
  in a script run by `-r` ends it with exit code 0 and prints nothing, so a failed draw left the
  old GDS in place and `make layout` passed (seen with the rail_clamp part's own check on the CG
  stack, which then drew nothing). Fix: the rail_clamp part raises RuntimeError, which klayout
  prints and ends with exit code 1 (checked with a two-line script). read_params and main still
  call sys.exit (not part of the clamp: told to the lead).
- **The gate strap left a 0.12 um notch under each finger end** (signoff run --only drc: 1000 of
  Gat.b, poly space 0.18 um): the poly strap began 0.12 um above the PCell's finger ends instead of
  on them. Fix: the strap starts at the finger ends (0.18 um above the active, Gat.d is met).
- **The tie rows ran past the thick-oxide box** (same run: 5 of TGO.a at the right end of each tie
  row). Fix: the ThickGateOx box covers the tie rows' full length.
- **The maximal deck ran for over 12 minutes on the first full clamp** (signoff run --only drc, one
  thread, flat), with dense via fields in the straps and along every comb stripe. Fix: Via3 only
  where a comb stripe crosses its band, and the straps' Via3 and Via4 at 0.77 um pitch (3,432 a
  layer, counted on the GDS, above the 3,325 that 1.33 A needs at 0.4 mA a via, Process
  Specification 2.15; 0.8 um pitch gave 3,312, just short):
  the same check then took 12 to 16 s. The denser comb arrays then met V2.b1 and V3.b1 (0.29 um
  between cuts in arrays over 3 x 3), now kept.
- **The kick capacitor as the netlist gives it fails the kit's MIM.g** (signoff run
  signoff/rail_clamp.toml, drc: 1 of MIM.g, at most 5,625 um2 a MIM device): XCC is one cap_cmim
  of 100 x 100 um (10,000 um2). Not mended in the layout: LVS compares a MIM's area and perimeter
  after merging parallel ones (the kit's netgen setup), so two drawn halves match no one 100 x 100
  device. Open: the schematic's kick as pieces of 75 x 75 um or less (for example m = 2 of
  70.7 x 70.7 um), which draw.py then draws, m copies of each cap_cmim line.
- **The trigger's via stacks left pads under the minimum areas** (signoff run signoff/rail_clamp.toml
  --only drc, first trigger drawing: 10 of M1.d, 25 of M2.d, 3 of M3.d, 1 of M4.d): the kit's
  via_stack PCell draws each inner metal just around its cuts, and a one-cut stack on a 0.16 um
  stripe falls under 0.09 um2 (Metal1) and 0.144 um2 (Metal2 to Metal4). Fix: the clamp's stacks
  (_stack) draw every metal of the stack at least 0.4 x 0.4 um; padding the tie rows' stacks too
  then left 32 M1.b notches against the source stripes that reach into the rows, so those keep the
  bare stack inside the row's own Metal1.

## Clamp fingers and the hold loop

- **20 um fingers on the clamp device rang the hold loop once more.** To halve the devices that the
  extraction gives (every finger is one), the 10 mm device went from 1000 fingers of 10 um to 500 of
  20 um. The hold loop's step bench then counted three excursions beyond +-10 mV after the 0.8 to 0.2 A
  step with 1 nF on the rail (clamp_loop, 1 nF, at tt, ss_0c, ff_0c_wcs and ss_105c_bcs; two at ss_105c and
  ff_105c), against two with 10 um fingers: the recovery overshot by 15 mV (tt) before the 66 mV undershoot.
  Cause: each finger's gate is twice as long, so the gate's own resistance delays the device in the loop.
  Tried at 20 um fingers without a fix (tt, ss_0c, ss_105c_bcs, 1 nF): a bleed of half the resistance,
  a detector of 1.5 um, the inverter's source resistor halved: each still three. Fix: the device keeps
  1000 fingers of 10 um (two excursions at every corner, schematic); the extraction's cost in time is
  taken instead.
- **The extraction still rang the hold loop three times; the inverter's PMOS was the second
  integrator (design-review C3).** The drawn clamp's capacitance-only extraction counted three
  excursions after the 0.8 to 0.2 A step (clamp_loop, 1 nF, tt, extracted: vover_2 426 mV). Cause: the
  inverter's PMOS has the rail as its source, so every move of the rail goes into CG's 50 pF as a
  current (an integrator); with the 1 nF rail (the other integrator) the loop had little phase left,
  and the recovery from the dip came back over the settled value (+7.8 mV at 10 ns, then -61 mV at
  15 ns; clamp_loop, 1 nF, tt, schematic) before the hold's slow tail. Scratch sweeps of the same deck
  (schematic, 1 nF): a narrower XMP damps it (200 to 300 um), a larger kick does too (no area for it),
  a smaller inverter NMOS, a weaker bleed or a larger C1 make it worse. Attempt 1, fix: XMP 400 um to
  240 um (12 fingers of 20 um). clamp_loop, schematic (signoff sim ... clamp_loop --schematic, all six
  corners): rings 1 at every corner with 1 nF and with 10 pF (was 2 with 1 nF); after the down step
  the rail comes back from below without crossing its settled value (scratch copy of the deck, 1 nF,
  every corner). The drawn extraction with 8 of XMP's 20 fingers taken
  out by hand (a stand-in until the layout is redrawn; the rest of its wiring kept), tt: rings 2 with
  1 nF (vover_2 462 mV; the recovery peaks 3.5 mV below the settled value at 12 ns, then the tail's
  -45 mV), was 3; rings 1 with 10 pF. With 20 um fingers on the clamp (scratch, schematic, 1 nF):
  1 at ss_105c, ff_105c, ss_105c_bcs and 2 at tt, ss_0c, ff_0c_wcs (the return peaks 3 to 7 mV below the
  settled value). Cost (schematic, every corner, against the lead's schematic run before the change):
  the inverter's trip falls, so the regulated rail is 30 to 50 mV higher (hbm_vrail 2.34 V at
  ss_105c_bcs, was 2.29 V; hbm_vox 2.37 V, hbm_vrev 4.26 V, hbm_pwr_vox 2.58 V, hbm_pwr_vrev 4.44 V);
  release_search 1.62 V at ff_105c, unchanged; ramp 0.084 mA, release and release_os 0.22 uA, leak
  0.27 uA, all met. Still open: the load regulation between 0.8 and 0.2 A is
  9.9 mV at ff_105c (8.1 mV before), near the band: the hold (XME, XMD near triode) gives RC only about
  1.3 V/V of the rail, and the layout must be redrawn with the 240 um PMOS before the extraction signs.
  Redrawn (make layout, rail_clamp: DRC clean, LVS matched, signoff run signoff/rail_clamp.toml):
  clamp_loop on the extraction, 1 nF, rings 2 at tt and ff_0c_wcs (vover_2 461 and 424 mV); in the
  whole sign-off run 2 at worst over every corner and both rail capacitances.

## Sign-off time on the extracted cells

- **The extracted clamp made the sign-off run slow.** With the clamp's 1000 fingers as 1000 devices, the
  whole `signoff run signoff/genpadrx.toml` took 200 CPU-minutes, 25 minutes on 8 cores, and with the
  two analog configurations CI would have run past its 30 minutes. Per bench (all corners): prbs 44,
  hbm 40, release_search 37, clamp_loop 34, zap_powered 21, ramp, release and release_os 6 each.
  Cause: every time step evaluates each finger's device (a 5 us ramp of the clamp alone: 74 s extracted,
  1.8 s on the schematic, tt). Fix, in the benches of the clamp alone, whose waveforms are slow: the
  step limit by count went from 1 ns to 5 ns in ramp.sp and release_search.sp (at least 1000 points in
  5 us; the solver still shortens steps on the edges), and from 0.25 to 0.5 ns in clamp_loop.sp (read on
  the same 0.25 ns grid). Checked at one corner each on the extraction after the change: release and
  release_os 0.2196 uA and release_search 1.6406 V at ff_105c, clamp_loop 1 nF rings 2 at tt, each as
  in the whole run before it; ramp 0.0566 mA at ff_105c (that corner's figure before was not kept). The
  runs took 21 to 23 s (ramp, release, release_os), 104 s (release_search) and 92 s (clamp_loop),
  against about 70, 373 and 178 s before.

## The powered zap's source edge

- **The powered zap stopped at ss_0c, zap 2, after the ladder's last re-size.** ngspice gave 'timestep
  too small' at 0.1 ps in the whole sign-off run, on the HBM source's step of -2 kV in 10 ps (benches/hbm.sp,
  powered mode), so the two powered-zap rows had no figure there. Cause: a 10 ps step of 2 kV onto the
  HBM network asks the first steps for more than the solver takes; the step's edge is no part of the
  test, since the 1.36 uH sets the current's 2 ns rise. Fix: a 100 ps step. The figures at tt are the same to
  four digits (zap 1: vox 2.6297 V with either), and every corner runs (signoff sim, zap_powered).

## The 12 GHz stretch (return loss to 12 GHz)

Each attempt: `make size` with the SIZING_ARGS named, `make layout CELLS=esd_ladder_core`, the tool's
--cfixed taken from `signoff extract signoff/esd_ladder_core.toml esd_ladder_core` of the core drawn at the
first split and the ladder re-sized once; then `signoff sim signoff/genpadrx.toml sparam|hbm` at tt, ss_0c,
ss_105c, ff_105c, ff_0c_wcs and ss_105c_bcs, both drawn cells extracted.

- **Sized to 8 GHz, the drawn ladder read 4.42 dB to 12 GHz** (signoff run signoff/genpadrx.toml,
  ss_105c_bcs; 5.03 dB at best, ff_0c_wcs; 14.83 dB to 8 GHz at worst, ff_105c). Cause: the tool sets the
  split and L1..L3 for the least |S11| over its band and no further; half of the 480 fF of diode on the pad
  node with the pad and the tap's wiring made it 384 fF, which L1 (657 pH) matches to 8 GHz only (the
  tool's model: 15.8 dB to 8 GHz, 3.4 dB to 12 GHz).
- **Attempt 1, the band to 12 GHz (--fmax 12e9, --t1-min 0.5): met the stretch, spent the 8 GHz row's
  margin, and the powered zap stopped at ss_0c.** --cfixed 143f,35f,62f,51f; diodes 281/50/185/46 um NMOS,
  402/71/264/66 um PMOS; L 515, 150, 159 pH; core 65.2 x 68.5 um. The tool spreads its ripple over the whole
  band, 11.0 dB from 5 to 12 GHz. sparam, extracted: 11.95 dB to 12 GHz at worst (ss_105c; 13.13 dB at tt),
  11.95 dB to 8 GHz at worst (ss_105c; 13.51 dB at tt, under the 15 dB that the architecture designs for);
  hbm met at every corner (vgs 1.48 V at ss_0c, vox 2.41 V at ss_0c, vrev 4.22 V at ss_105c, rail 2.34 V
  at ss_105c_bcs); prbs at ss_105c_bcs 164.35 mV, 0.989 UI; leak 0.324 uA (ff_0c_wcs). zap_powered ran at
  five corners (vox 2.66 V at tt, vrev 4.49 V at ss_105c_bcs) but stopped at ss_0c, in both zaps, with
  'timestep too small' at 1 ps (the GV string's forward law), so the two powered-zap rows had no figure
  there. Not kept: attempt 2 holds more margin on the 8 GHz row and every run converges.
- **Attempt 2, 35 % of the diode at the pad node (--fmax 12e9, --t1-min 0.35): kept.** --cfixed
  125f,88f,44f,54f; diodes 197/144/84/138 um NMOS, 281/206/120/197 um PMOS; L 555, 167, 223 pH; core 65.2 x
  70.8 um (DRC clean and LVS matched, signoff run signoff/esd_ladder_core.toml). With a lighter pad node
  (293 fF) the tool holds 12.2 dB to 12 GHz. sparam, extracted: 11.78 dB to 12 GHz at worst (ff_105c; 12.73
  dB at tt), 13.47 dB to 8 GHz at worst (ss_105c; 15.12 dB at tt); insertion loss at 8 GHz -1.26 to -1.89 dB
  (was -1.44 to -2.20). hbm: vgs 1.48 V (ss_0c, zap 1), vox 2.39 V (ss_0c, zap 4), vrev 4.54 V (ss_105c, zap
  4; was 4.28), rail 2.34 V (ss_105c_bcs, zap 1); zap_powered at every corner: vox 2.66 V, vrev 4.69 V
  (ss_0c, zap 1; was 4.52); prbs at ss_105c_bcs 164.18 mV, 0.989 UI (was 166.1 mV); leak 0.324 uA
  (ff_0c_wcs); model at tt, eye error 6.98 % (222.49 mV against 207.97 mV; the model's fit is mended
  below, after which the same block runs read 0.18 %). The inductors' area on paper
  falls from 0.189 to 0.150 mm2 for the six (make inductors). Cost: the reverse stress, since T1 carries
  less of the zap; the tie rings' least margin is now column 4, 1.00 A for its 0.93 A share (make layout).
  The re-sizing does not converge: the optimum is flat and the drawn core's taps came 20 fF under (node 2)
  and 14 fF over (node 4) what the tool took (doc/characterisation.md).
- **Attempt 3, another budget for L (--l-max 900p and 1n): no new design.** Cause: the budget does not
  bind. With 900p or 1n the tool writes the same .param lines, byte for byte, as with 700p, from the inputs
  of the ladder sized to 8 GHz, of attempt 1 and of attempt 2: sized to 12 GHz the segments come out at 150
  to 555 pH, and the 8 GHz ladder's 657 pH lay inside the budget too. Kept: the option (genpadrx/sizing.py, default 700p, with
  its tests), for a heavier ladder; nothing was drawn or simulated for it.

## The real-number model

- **The re-sized ladder's model read its eye 7 % high** (the model bench at tt on attempt 2 of the 12 GHz
  stretch: 222.49 mV against the transistors' 207.97 mV; 0.25 % on the ladder sized to 8 GHz). Cause: the
  source-to-gate fit took the fewest poles within 0.5 dB and 10 degrees to 15 GHz, and on the new line
  one pole and a 21 ps delay passed (0.43 dB, 6.7 degrees): the delay stood for the line's cut-off, a
  complex pair, and let more of the edges through. Fix: the source-to-gate fit within 0.25 dB and 5
  degrees (benches/model.py), which takes a pole and a pair (6.16 GHz; 15.53 GHz, Q 1.20; within 0.15 dB
  and 2.2 degrees); the model on the same block runs then reads 208.34 mV, 0.18 %. The buffer keeps real
  poles and 0.5 dB: above its pole it falls more slowly than a pole (a zero the model leaves out), and a
  pair there fitted a resonance at 42 to 50 GHz with Q at its bound of 10.

## The extraction's fingers merged (design review D1)

- **The merged ladder core moved the eye by 0.54 mV** (prbs at tt: 208.51 mV on the merged netlists of the
  core and the clamp, against 207.97 mV on Magic's). Cause: layout/merge_fingers.py turned every MOS so
  that its drain net was the smaller name, exchanging ad/as and pd/ps; the string diodes of the secondary
  stage come out of Magic with as = 0, which the kit's MOS subcircuits read as "compute both areas from w
  and ng", so a turned device got other junctions than the one drawn. Fix: a device with a zero junction
  area is never turned round (tests/test_merge_fingers.py, a case of it); prbs at tt then reads 207.97 mV,
  0.9845 UI and 0.077162 mV of clamp gate on both netlists, in 38.5 s against 605 s (signoff sim prbs
  --corner tt, the ladder core and the clamp extracted, the other three blocks schematics: the tree before
  they were drawn). The ramp bench at tt, the clamp alone: 0.0718151 mA on both, 9.5 s against 26.6 s.
  On the turned netlist a whole signoff run also lost the powered zap at ss_105c_bcs, zap 1 ('timestep
  too small' at 1 ps, node vdd, so hbm_pwr_vox and hbm_pwr_vrev had no value there); on the mended one
  the same run gives 2.62 V and 4.68 V (signoff sim zap_powered). Whether the turned diodes caused it was
  not isolated further; the last `signoff run signoff/genpadrx.toml` of the issue (all five blocks
  extracted) ran it at every corner, both zaps (ss_105c_bcs, zap 1: 2.62 V and 4.68 V).

## The eye's margin (design review D4)

The stretch row eye_height_margin asks 180 mV at every corner, 20 % over the specification's 150 mV. With
all five blocks extracted and the buffer's tail at 1.0 mA the eye read 159.83 mV at ss_105c_bcs and
201.24 mV at tt (signoff sim prbs; the buffer's gain 6.43 dB there, bandwidth 7.37 GHz): the drawn
termination and buffer put 3.7 and 3.6 fF more on RX and each output than the wire loads had estimated.
The power budget is 6 mW, of which 1.31 mW was spent. One recorded attempt, with four variants tried side
by side (signoff sim prbs at tt, ss_0c and ss_105c_bcs; buffer at four corners; sparam at three; all five
blocks extracted, before GATE's n-well was modelled and before the mirror was redrawn as an array):

- **Attempt 1, kept: the tail at 1.5 mA (mirror 1:15), the pair and the loads unchanged.** Eye 192.97 mV at
  ss_105c_bcs, 245.02 mV at tt, 264.84 mV at ss_0c; buffer gain 8.16 dB at ss_105c_bcs (was 6.43); the
  pair's input capacitance unchanged (75.5 fF a side at ss_105c_bcs); return loss to 8 GHz 13.51 dB at
  ss_105c (unchanged), to 12 GHz 11.62 dB at ff_105c. The other variants, each at 1.5 mA or more, gave
  less: the pair 1.5 times wider with 480 ohm loads, 179.05 mV (its gate 103.5 fF, so the line's end
  sees 40 % more); 480 ohm loads alone, 177.74 mV; 2.0 mA with a 72 um pair and 420 ohm loads, 181.12 mV,
  the eye width at ss_0c 0.90 UI and the return loss to 12 GHz 10.78 dB at ff_105c. Cost: 0.6 mW more;
  the tail node 0.04 V lower (0.20 V at ss_0c, where the mirror still gives 1.42 mA, 5 % short of 15 IREF);
  the pair's output common mode 0.14 V lower (0.62 V at ss_0c). The bias rows pair_bias and tail_current
  were re-centred on the new point with their tolerances kept.
- **The model's fault was then no longer caught at tt.** With the 1.5 mA tail the loads-halved buffer
  reads a model eye of 163.76 mV at tt (signoff run, faults, before GATE's n-well was modelled; 161.17 mV
  in the last run), above the 150 mV of model_eye_height, which
  ran at tt alone. Cause: the fault's eye has the new tail's margin too. Fix: model_eye_height at every
  corner, like the transistors' eye_height (a stricter row, not a looser one); the fault then reads
  123.07 mV at ss_105c_bcs and 127.42 mV at ff_105c (the model bench at those corners on the fault's copy),
  and is caught there. No design was changed for it.
- **Where it ended.** The last `signoff run signoff/genpadrx.toml` of the issue (all five blocks extracted,
  the mirror drawn as an array, GATE's n-well modelled): eye_height_margin 189.39 mV at ss_105c_bcs (met),
  239.87 mV at tt; power 1.88 mW. Rows whose margin shrank, each still met: eye width 0.965 UI against
  0.977 (ss_0c), return loss to 12 GHz 11.24 dB against 11.78 (ff_105c), HBM gate stress 1.66 V against
  1.48 (ss_0c, zap 1), buffer bandwidth 6.37 GHz against 6.81 (ss_0c); the figures before are the last
  run with two blocks drawn and the 1.0 mA tail (README, Results).

## GATE's n-well (design review D5)

- **The kit's junction in place of a model stopped the negative zaps.** GATE's n-well was first carried
  as the kit's own ddnwpsub subcircuit (its isolation box's outer junction, the nearest data the kit
  has). hbm zap 2 at tt then stopped at its first steps ('timestep too small' at node vdd). Cause, as
  read from the kit's diodes.lib: its charge diodes have a saturation current of 1e-25 A per um2 at
  n = 1 with no series resistance (90 A at 1.5 V forward, a dc sweep of them alone), beside current
  diodes whose 5e5 and 1e4 ohm series resistances are scaled by the area. Fix: models/gate_well.sp
  keeps the kit's split and numbers, with the series resistances as resistors outside the diodes and
  the charge diodes made to carry no current (n = 20).
- **An intermediate cut without the resistances and the knee was optimistic.** With the current diodes
  taken without the kit's series resistances and high-injection knee, the well conducted beside the
  secondary stage's N diode in a negative zap and zap 2's gate stress fell from 0.97 to 0.74 V (hbm at
  tt). Cause: the kit's own forward law (knee 1.023e-9 A per um2, 292 ohm in series for the drawn
  edge) lets the well carry milliamperes, not a share of the zap. Fix: the model as above; hbm at tt
  then reads zap 2's gate stress 0.965 V and zap 1's 1.587 V, and zap_powered at tt 2.65 V thin-oxide
  and 4.63 V reverse stress, all five blocks extracted.

## The main command on a fresh clone (design review D3)

- **`make` made the venv and stopped.** On a fresh clone with an empty HOME, `make` ran only
  `python3 -m venv .venv` and the package install, and exited 0 with nothing sized, drawn or simulated.
  Cause: with no target named, make runs the first rule in the file, and the venv's rule
  (.venv/installed) stood before `all`; the earlier fix of D3 gave every Python target the venv as a
  prerequisite, which .ci/run's `make test` exercised, but not the bare `make`. Fix: `.DEFAULT_GOAL :=
  all` in the Makefile; `make` on the fresh clone then ran the main job (see the review table, D3).
- **`make` stopped at the CDM bench.** On a fresh clone of tree ee651ce with an empty HOME, `make` sized,
  drew and merged, ran every bench at tt, and stopped at the last, cdm, with exit 2. Cause: `signoff sim`
  exits 1 when a binding row misses (cdm_vrev, a recorded miss on signoff/pending) and does not read the
  pending list; the stretch rows' misses before it had not stopped it. Fix: benches/sim_check.py
  (tests/test_sim_check.py) passes a run whose only binding misses are on the pending list, and fails a
  run cut short, a row not measured, a traceback, a miss not on the list or an exit that no miss
  accounts for; the main job calls it after each bench.

## The protection's rating (design review D7)

- **The rating misses its 4 kV aim: 2.375 kV at the worst corners.** The stretch row hbm_rating
  (benches/hbm.sp in its rating mode: a bisection in 125 V steps between 0 and 8 kV, every level run on
  the twelve unpowered zaps until one fails) reads 2.5 kV at tt, 2.625 kV at ff_105c and 2.375 kV at
  ss_0c, ss_105c and ss_105c_bcs (`signoff sim signoff/genpadrx.toml hbm_rating`, all five blocks
  extracted). Every level above fails on the reverse stress vrev_peak_v in a zap whose current
  crosses the clamp (zaps 1, 5 and 8, a pad's diodes in series with the clamp: 5.01 V at 2.625 kV, zap 8,
  tt), never on the thin oxide (vox at most 2.46 V there).
  Cause, read from zap 1 at tt, 2 kV, at the pad's peak (2.59 ns): PAD_P stands 4.31 V above the core's
  VSS, of which 2.49 V is the pad's P+ diodes and their on-resistance (pad to the core's VDD), 1.73 V
  the clamp (VDDC to VSSC) and 0.08 V the two straps. The clamp's share is an offset that its width does
  not buy back; the diodes' share grows with the current.
  Analysis: with the clamp replaced by a 10 mohm resistor (an ideal clamp, on a copy) the same bench
  reads 4.75 kV at tt: the ladder's diodes alone would carry 4 kV with vrev at 4.35 V, so 4 kV asks the
  clamp and straps to hold the rail to 0.65 V at 2.67 A. The clamp is an hv NMOS whose gate can rise no
  higher than the rail (Vth 0.70 V in the kit's process specification): at a 0.65 V rail it does not
  conduct at all. The other way is a smaller diode drop, which costs junction edge and so capacitance,
  against the return loss. Three attempts, each on a copy, at tt:
  1. The clamp's device at 20 mm (twice; m doubled in the merged extraction and the schematic): 2.75 kV;
     vrev at 4 kV 6.05 V against 6.48 V. Not taken: +0.25 kV for twice the device (the clamp's cell is
     already 29082 of its 30000 um2 budget) and twice its leakage.
  2. The clamp's device at 40 mm: 2.75 kV; its gate's larger capacitance slows the trigger, so the rail
     at 2 kV is no lower than at 20 mm (vrev 4.28 V against 4.20 V). Not taken.
  3. The ladder's diodes 30 % wider (the sizing tool at --cdiode 620f, the core redrawn and extracted):
     3.0 kV; vrev at 4 kV 5.90 V; the return loss to 8 GHz falls to 10.95 dB at ss_105c (13.47 dB as
     built) and 12.24 dB at tt. Not taken: 0.5 kV of rating for most of the return loss's margin.
  The row stays unmet on signoff/pending with its best figure, 2.375 kV (ss_0c, ss_105c, ss_105c_bcs);
  4 kV would need a clamp that holds a lower rail than an MOS clamp can, or a ladder that the return
  loss does not allow.
- **The reverse stress misses with the junctions degraded.** The stretch row hbm_degraded_vrev (every
  ladder junction at half its modelled current at any voltage, esd_k = 0.5: twice the on-resistance)
  reads 5.62 V at ss_105c, zap 8 (5.40 V at tt), against 5.0 V; hbm_degraded_vox holds (2.92 V at
  ss_105c_bcs, zap 4). Cause: the same path as the rating's: the pad's P+ diodes in series with the clamp;
  doubling the diodes' resistance adds about 1.1 V at 1.33 A. The three attempts above, at tt: the
  clamp at 20 mm 5.24 V, at 40 mm 5.30 V, the diodes 30 % wider 4.94 V (met at tt, with the return
  loss at 10.95 dB). On signoff/pending with its best figure, 5.62 V: the protection as built holds
  2 kV with junctions at their modelled strength and does not hold it with junctions at half of it.

## Power-off with the link partner on (design review D7)

- **VDD rises above the lv NMOS threshold while the IP is unpowered.** The stretch row poweroff_vdd (where
  the unpowered VDD settles while the partner drives PRBS7 at 0.8 V common mode from 50 ohm, at most
  0.43 V, the kit's fast lv NMOS threshold) reads 0.509 V (ss_0c) to 0.713 V (ff_105c) on a 1 Mohm rail
  load and up to 0.475 V (ff_105c) on 1 kohm (the signoff run of the clean-clone CI, tree 2a766b9, all five blocks
  extracted, every corner). The binding rows hold: thin-oxide stress 0.83 V, reverse stress
  0.83 V, and the pads' current (stretch row poweroff_ipad) 0.49 mA at most. Cause: every gate-tied hv
  PMOS of the ladder (gate, source and n-well on VDD, drain on a ladder node) conducts as a transistor
  once its node stands more than |Vtp| above the rail, with the node as its source: at 0.8 V on the pads
  the channel carries about a million times the P+/n-well junction's current (one leg's 804 um as one
  device, tt, node 0.415 V above VDD: 0.18 mA in the channel, 0.17 nA in the junction; the deck's
  header). Three attempts, each on a copy of the schematic (signoff sim poweroff --schematic, tt,
  1 Mohm, where the schematic reads 0.580 V):
  1. Each ladder PMOS with its source on its tap beside its drain (both diffusions on the ladder node,
     gate and n-well on VDD: no channel from the node to VDD), the width kept: VDD 0.488 V; the junction
     edge on each node doubles, and the return loss to 8 GHz falls to 10.72 dB (sparam, ss_105c,
     schematic; 15.76 dB as built).
  2. The same with half the width, so that each node keeps its junction edge and capacitance: VDD
     0.488 V; return loss 15.12 dB at ss_105c and 16.77 dB at tt (sparam, schematic), the HBM zaps
     unchanged. A variant with each PMOS's gate on its tap instead (the channel off by Vgs = 0) also
     read 0.488 V, but the leak bench read 772 uA at tt: the PMOS's gate then follows the pad, and a
     powered pad at 0.8 V turns it on towards VDD. What still lifts VDD to 0.488 V is the secondary
     stage's gate-tied PMOS on GATE (GP), which sits at the pads' 0.8 V through the termination.
  3. Attempt 2 with the secondary's PMOS done the same way (source and drain on GP, 10 um in two
     fingers): VDD 0.274 V, met at tt, and the four HBM zaps read at tt (1, 4, 8, 9) unchanged. Not
     taken in this issue: it needs the ladder core redrawn (layout/draw.py routes only the PMOS drains
     to the taps; every PMOS stripe's source would go to its tap, and half the fingers), the core's
     extraction, and every row re-run; the other corners of this copy were not run.
  The row stays on signoff/pending with its best figure as built, 0.713 V (ff_105c, 1 Mohm); attempt 3
  is the next step.

## Field-induced CDM (design review D7)

- **Both CDM rows miss at TC 250.** benches/cdm.sp (JS-002, field-induced: the die's 4 pF to the field
  plate, discharged through one pad by a 5 nH pogo pin and a 47 ohm arc fitted to the standard's small
  verification module, 10 pF of decoupling on VDD; the deck's header) reads 3.2 A through the pad with a
  92 ps rise. At TC 250 the reverse stress reads 7.65 to 9.20 V (row cdm_vrev, at most 5.0 V; worst at
  ss_105c_bcs, -250 V through PAD_P) and the thin-oxide stress 2.87 to 3.09 V (row cdm_vox, at most
  3.0 V; six of twenty runs over, at ss_0c and ss_105c_bcs) (the signoff run of the clean-clone CI, tree 2a766b9, all
  five blocks extracted, every corner). Cause, read from the waveforms at tt, -250 V through PAD_P, at
  the current's peak (209 ps; the cdm bench at tt before its oscilloscope was redrawn, which moved its
  stresses by at most 0.03 %): PAD_P stands 8.69 V above the core's VSS, of which 5.3 V is the pad
  node's P+ section (its 1.7 ohm on-resistance and forward law at 3.2 A, the rest of the current taken
  by node 2 behind L1) and 3.3 V the rail (VDDC to VSSC), where the clamp's gate has reached only 1.9 V:
  the RC-triggered clamp, sized for the 1.33 A of HBM with a 100 ns edge, is not yet on at CDM's 100 ps.
  The thin oxide sees the rail: in a positive discharge the pair's gate is held near VSS by the
  secondary stage while its drain sits on the rail through its load; in a negative one the gate rides
  above the rail against its bulk.
  Analysis: even with no rail at all, 5.3 V of the section's drop exceeds 5.0 V; the section would
  need about a third of its on-resistance (about three times its junction edge and capacitance, where
  the return loss to 12 GHz has 1.2 dB of margin). With 1 nF of decoupling on VDD in place of 10 pF
  (the other end of the clamp_loop bench's range; cdm at tt with cdec = 1 nF) the rail stays within
  0.32 to 0.70 V and the thin-oxide stress falls to 1.82 V (met), while the reverse stress still reads
  5.55 to 5.77 V. Three attempts, each on a copy of the tree with the drawn cells' merged extraction
  edited to match (the schematic edited alike, so that signoff accepts the extraction), cdm at tt:
  1. The pad node's section twice as wide (394 um NMOS, 562 um PMOS, devices and junction models):
     vrev 6.81 V, vox 2.93 V; the return loss to 8 GHz falls to 11.15 dB (ss_105c) and to 12 GHz to
     7.35 dB (ff_105c), against 13.47 and 11.24 dB as built (sparam at tt, ss_105c, ff_105c). Not taken:
     the 12 GHz stretch row fails and vrev still misses.
  2. The clamp's kick capacitor twice (four MIMs of 70.7 um, 30 pF VDD to the clamp's gate), so that the
     gate follows more of the rail's edge: the rail 0.4 to 0.6 V lower; vox 2.84 V at tt, 2.91 V at
     ss_0c, 2.84 V at ss_105c_bcs (met at the three corners run), vrev 8.16 V (8.54 V at ss_105c_bcs).
     Not taken: the two MIMs put the clamp cell 10000 um2 over its 0.03 mm2 budget, and the clamp's
     power-up rows (ramp, release) were not run on it.
  3. Attempt 1 with the clamp's device at 20 mm and its kick four times: vrev 5.57 V, the best; vox
     2.62 V; at TC 500 3.32 and 8.86 V. Not taken: the return loss as attempt 1, the clamp about twice
     its area.
  Both rows stay on signoff/pending with their figures as built, each attempt recorded in a file that the rows'
  out_of_reach names. The next step for cdm_vox is attempt 2's kick within the clamp's area (MOS
  capacitance under the MIMs) with the clamp's power-up rows re-run; cdm_vrev needs a pad section with
  about a third of its on-resistance, which the return loss does not allow.

## Sign-off time with design review D7's benches

- **The first clean-clone CI with the new benches failed, and over its time.** `.ci/run` on a clean clone
  of the tree with the CDM bench (empty HOME, 8 cores) stopped at `signoff run signoff/genpadrx.toml`
  with SIGNOFF FAIL after 95.5 CPU-minutes (5672 s user, 58 s sys), before the last three cell
  configurations had run. Two causes:
  1. The model bench gave no value at tt, ss_0c and ff_105c: its front-end deck's .dc sweep beyond the
     rails stopped with 'singular matrix' at tt and ss_0c, and at ff_105c the log held one (the prbs
     deck's operating point passes through one there, and benches/model.py fails any such log). Cause:
     KLU, taken as the configuration's solver for the other benches; the model bench had not been run
     on it before it was taken. The planted loads-halved fault could then catch nothing. Fix:
     benches/model.py runs its decks on Sparse 1.3 (`.options sparse` after the header, as the noise
     bench does); `make model-corners` then reads at every corner the same parameters and eyes as
     before KLU (tests/cases/rnm_params_tt.svh unchanged).
  2. The time: the HBM rating (1455 s over the five corners, 31 to 42 zaps a corner), the prbs
     bench (706 s) and the model bench, which ran the transistors' PRBS7 at every corner again, also
     in the fault's copy. Fixes, each with the same figures: the model bench runs the transistors'
     PRBS7 at tt only, where model_eye_error binds (MODEL_COMPARE=all for the datasheet's table); the
     rating bisects on the four most stressed zaps and runs the other eight at the level found (tt and
     ss_0c: 2.5 and 2.375 kV as before, in 23 and 26 zaps against 31 and 42). Tried and not taken: the
     power-off deck's largest step 10 ps (from 5 ps) saved 6 % (its time is in the pattern's edges and
     three operating points of 4 s each).
- **The second clean-clone CI failed on the fault's build, and was still near the limit.** With those
  fixes, `.ci/run` stopped at the genpadrx configuration after 87.1 CPU-minutes (5168 s user, 57 s
  sys), the last three cell configurations and the fault's simulations not yet run: the loads-halved
  fault's copy could not draw its layout ('No such file or directory: /tmp/via_stack_code_pre.py',
  from the kit's PCell library). Cause: the library writes each PCell module, preprocessed, to the
  temporary folder under a fixed name, loads it and deletes it; signoff builds the two faults' copies
  at once, and one copy's klayout deleted the file that the other was loading. Fix: `make layout` gives
  klayout the tree's own build/tmp as TMPDIR. And three more savings, each with the same figures:
  1. The CDM deck's 1 GHz oscilloscope was an XSPICE s_xfer block, and with any XSPICE device in the
     circuit ngspice lowers trtol to 1 for the whole run: 1207 time points at tt. As two state-variable
     sections of controlled sources (the same polynomial): 786 points, 96 against 114 CPU s for the
     bench at tt, every figure within 0.03 % but the oscilloscope's own (2.871 against 2.851 A).
  2. The rating's bisection on zaps 1 and 8 alone, the first to fail at every corner (2.5, 2.375 and
     2.375 kV at tt, ss_0c and ss_105c, as before, in 19, 20 and 19 zaps).
  3. `signoff run` with at most four simulations at once (the Makefile's SIGNOFF_JOBS): the benches
     contend for memory, and hbm_degraded at tt and ss_0c (24 runs) took 247 CPU s at -j 8 and 213 s
     at -j 4.
- **The last clean-clone CI was over the budget.** With every fix above, `.ci/run` on a clean clone of
  tree 978b55a, alone on the machine, exited 0 after 92.8 CPU-minutes (5501 s user, 66 s sys) against
  90; the same benches had read 80.7 on tree 2a766b9, and 95.1 on tree 94718cc with a `make` running
  beside it. Cause: not isolated; the code changed between 2a766b9 and 978b55a only in the main job's
  check and its test, so the spread is the machine's from run to run. Not fixed in this session: the
  budget stayed on signoff/pending (ci_cpu_minutes) with this figure. (Design review E6: the same tree
  read 47.4 CPU-minutes on another machine; with design review E1 to E5 the clean-clone CI of tree
  a3e402c read 47.6 CPU-minutes on the machine where its CI runs, and the row left the list.) The rating's descent (a zap outside
  the bisection's pair failing at the level found) did not occur in any run, so that branch of
  benches/hbm.sp has not been run.

## CDM by design (design review E1 to E5)

- **The ladder weighted to the pad costs the 12 GHz stretch.** Design review E1 asked for the largest
  pad-node share of the same 480 fF of diode capacitance a leg that keeps the return loss to 8 GHz at
  11.5 dB or more at its worst corner on the extraction. The sizing tool's new --rl-min finds the
  largest share that holds a given least return loss in the tool's own model (a bisection over the
  share, to 0.005). The tool's model reads lower than the extraction: its figure at 11.0 dB gave a share
  of 0.667 and 12.99 dB at ss_105c on the drawn core; 10.0 dB gave 0.702 and 11.43 dB (missed); 9.5 dB
  gave 0.709 and 11.27 dB (sparam at all five corners, all five blocks then extracted, each core
  redrawn, extracted and merged). 10.4 dB gives 0.693 and 12.02 dB at ss_105c, the largest share tried
  that holds 11.5 dB; it is the tree's (the Makefile's SIZING_ARGS). The 12 GHz stretch row reads 4.27
  dB at ss_105c_bcs (11.24 dB before) and is on the pending list. Two things seen on the way: the share
  that the bisection finds is not monotonic in the target to the last step (10.5 dB gave 0.654, less
  than 11.0 dB's 0.667; the optimiser of the split is local, from fixed starts), so the tree's target
  was tried on the drawn core rather than taken from the tool alone; and one intermediate size (share
  0.709) stopped the sparam bench's operating point at ss_0c ('timestep too small'), which the sizes
  kept do not (sparam and every other bench at ss_0c, signoff run).
- **The ladder alone does not meet CDM: the rail decides the rest.** CDM attempt 4 (the ladder weighted,
  no decoupling block) read vrev 6.90 V and vox 3.04 V at tt (8.72 and 2.99 V before): the pad section's
  drop fell by 1.8 V and the rail did not move (3.45 V). Fix: the leaf block decap on the clamp's node
  (attempts 5 to 7): both rows met at every corner, 2.45 and 4.74 V at ss_0c with 5 x 20 tiles (315 pF).
  5 x 17 tiles met vrev by 0.10 V only, less than the block's unextracted sheets (about 0.2 V at 3.2 A,
  estimated), so the block stays at 5 x 20.
- **The decoupling block rang the clamp's hold loop.** With the block's 315 pF on the rail beside the
  row's 1 nF, clamp_loop counted 3 excursions after the 0.8 to 0.2 A step at tt (row clamp_loop_rings,
  at most 2; 2 before the block): the larger rail capacitance slows the rail's pole in the hold loop,
  where the inverter PMOS, whose source is the rail, is a second integrator (design review C3). Tried on
  the extraction at 1 nF (the same deck, the fingers' counts or a resistor's length changed): the
  inverter PMOS at 160 um, 2 at four corners and 3 at ss_105c_bcs; the bleed resistor at half, 3 at
  ff_105c and ss_105c_bcs; the inverter's source resistor at 20 ohm with the PMOS at 240 um, 2 at every
  corner, but the powered zap's reverse stress then 4.983 V at ss_0c; the PMOS at 120 um: 2 at every
  corner. Fix: the PMOS at 120 um (ip/rail_clamp.sp). Its cost (signoff run): the clamp's gate rises
  later in a zap's first nanoseconds, so the rail during a zap reads 2.71 V at ss_105c_bcs (stretch
  hbm_vrail, at most 2.5 V, missed; 2.52 V with 240 um), the thin-oxide stress of the 2 kV zaps 2.60 V
  (2.39 V before) and, with the junctions degraded, 3.28 V (stretch hbm_degraded_vox, missed; 2.92 V
  before).
- **The decoupling block and the package ring in a powered zap.** hbm_pwr_vrev reads 4.95 V at ss_0c,
  zap 1 (limit 5.0 V; 4.69 V before): the block's 315 pF and the package's 2 nH resonate at about 200 MHz
  (a 5 ns period, characteristic impedance 2.5 ohm), and the rail overshoots to 3.2 V at 1.8 ns while
  the clamp's gate is still below 1 V (the same run with the block taken out of a copy: 4.42 V; with the
  PMOS at 240 um: 4.91 V; with a 200 um PMOS from VDD to the gate, gated by the edge trigger's P: 4.89 V).
  Met, with 0.05 V. Not fixed: damping the resonance asks a series resistance near 2.5 ohm in the block,
  which CDM's 3.2 A cannot take; the chip's own decoupling beside the IP's lowers the resonance and its
  impedance, which the bench does not hold.
- **A CDM rating run stopped at its window's end.** The signoff run's cdm_rating at ss_105c_bcs gave no
  value: one run (-265.625 V through PAD_P) stopped at 3 ns, the window's last point, with 'timestep too
  small' on the branch current of the tail mirror's level-shift rppd (IREF floats on 1 pF and 1 Gohm).
  Fix: the cdm deck's current tolerance at 10 pA (abstol 1e-11): the same run then ends with the same
  vox and vrev to the printed digit, and the cdm bench at tt prints the same figures (within 1e-5 V).
- **The decoupling block's first drawings failed DRC, and its first deck failed.** TGO.a: the thick-oxide
  marker reached 0.2 um past the first row's tie strip, where 0.27 um is asked (fix: the marker starts
  0.5 um below it). V1.c1 (90 places): the kit's ptap1 draws its Metal1 shorter than its active, so the
  tie strips' Via1 rows ran past the Metal1 at the array's right end (fix: Metal1 drawn across each tie
  strip's length). The kit's MOS card adds a fixed gate resistance once an instance, so ten one-finger
  copies read 4.7 ohm where one ten-finger device read 36 ohm (fix: the netlist is one finger a copy, as
  Magic extracts it, and char/decap_cv.sp takes the series resistance the same way). ngspice has no
  sum(): the C(V) deck's first run failed (fix: mean() times the count).
- **`make cdm-dies` stopped once the CDM rows were met.** With cdm_vox and cdm_vrev off the pending
  list, the target's check of each run (benches/sim_check.py, which passes a run whose binding misses
  are all on the pending list) failed at 6.8 pF, where cdm_vrev misses (5.46 V): a miss at another die
  is the table's result, not the sign-off's. Fix: the target writes its own list of the two rows
  (build/cdm-dies/pending, "a result of make cdm-dies at another die or decoupling") and passes it to
  the check; the sign-off's pending list is unchanged, and the target still fails on a run that did not
  finish or printed no figure.


## The macro's line (architecture, Beyond the specification, item 2)

The hard macro (layout/genpadrx.py) is drawn, DRC clean and LVS matched with its six inductors as
devices, but its line does not hold the return loss: the macro's row reads 1.37 dB at tt (1.30 to 1.43
dB over tt, ss_0c and ff_105c; `signoff run signoff/genpadrx_macro.toml`) against 10 dB. One attempt (the
drawing as built); pending.

- **Cause: the feeds.** The kit's inductor2 keeps 30 um free around its coil, so L1 takes 160 x 160 um and
  L2 and L3 147 x 147 um each, all three with both leads at one edge. The ladder core is 65 x 70 um and
  its taps are reached from its sides only (its TopMetal1 and TopMetal2 rails close its top and bottom).
  Drawn as the floorplan before had it, with the supply pads one pitch from the signal pads and the straps
  around the cores, the three coils of a leg stand in a column beside it and each lead runs 183 to 516 um
  of TopMetal1 to its tap. On paper (Grover, a 5 um line) that is 352, 739 and 1120 pH of feed on L1, L2
  and L3, against coils of 679, 150 and 151 pH: the line's last two segments are mostly wire. The macro's
  own netlist carries each segment's feeds in series (models/inductor2.sp's lfeed); without them (a
  capacitance-only extraction has no wire inductance) the same netlist read 11.26 dB at tt.
- **Trials on the schematic model** (benches/sparam.sp at tt on the sign-off's netlists, series inductance
  added to the line segments in a copy of ip/esd_ladder.sp, the coils' own capacitance on paper at the
  nodes): 13.32 dB with no feed; 12.40 dB with 40 pH a segment, 60 pH from T4 to the termination and 80
  pH from the pad to T1; 10.22 dB with 150, 60 and 60 pH, 100 and 120 pH; 9.82 dB with 100, 80 and 80 pH,
  100 and 80 pH; 6.94 dB with 100, 200 and 200 pH. So each segment holds about 40 to 60 pH of feed, not
  hundreds. Inductance between the pad and T1 helps (14.05 dB with 40 pH, 14.54 dB with 80 pH), so the
  pad may sit away from the core.
- **What would hold it, and why it is not drawn.** A star around each core (L1 beside T1, L2 and L3 above
  and below the core's column, the termination beside the column) keeps every feed within about 40 um,
  but it closes the core's sides, so the supplies must leave the core by long straps: with the pads in
  the order VSS, PAD_P, PAD_N, VDD and the legs mirror images, one supply of each core lies on the far
  side of the macro. The bus model at twice its resistance everywhere kept the HBM rows and read
  cdm_vrev 4.88 V at ss_0c; at three times, 5.03 V (a miss). The star's straps came to two to three
  times on paper (the star's floorplan estimated, not drawn). A core whose taps are reached from above and below (its rails on its sides), or feeds counted
  in the line's sizing (the sizing tool taking each segment as coil plus feed, the coil then smaller),
  are the two ways out; both are next work.
- **The drawn straps cost CDM margin.** The clamp and the decoupling block sit above the VDD strap, so
  their VSS returns to the VSS strap by a sheet down the left side (4.9 squares from the midpoint, the
  floorplan had 1) and the block's VDD comes by a riser and fingers (4.0 squares; the floorplan had it on
  the clamp's node). The bus model now holds the drawn squares (models/bus.sp); cdm_vrev reads 4.93 V at
  ss_0c in a `signoff sim` of the cdm bench with them (4.74 V before). Two earlier drawings were worse, each
  with its squares in the bus model and the same run:
  the block's VDD by its top strap alone (8 squares) read 5.06 V, and the first VSS return (a 72 um riser
  and a bar at the clamp's end, 12 squares) 5.06 V.
- **Drawing failures on the way, each fixed.** The kit's KLayout LVS deck, which signoff runs on a cell
  holding inductor2, took no device for the clamp's XRS (rppd 30 x 4.6 um), which Magic and netgen match in
  the clamp's own LVS: the deck drops a poly resistor under ThickGateOx (its polyres_exclude), and the
  clamp's thick-oxide box covered XRS (fix: layout/draw.py cuts the box around XRS; the clamp's own DRC
  and LVS pass and the deck extracts it). The VDD riser on the right first overlapped the N leg's feed bay
  (its TopMetal2 leads), shorting RX_N and N3_N to VDD (fix: the riser ends at x = 228 um). A pad's label at
  its centre lay on glass for Magic, which made a floating port (fix: the label on the pad's TopMetal2
  ring). A riser's label fell in a slit between stripes (fix: on a stripe). TopMetal2 straps wider than 30
  um failed Slt.c.TM2 (fix: stripes); stripes of two straps that overlapped failed TM2.b, 2 um, where
  their slits did not line up (fix: the same stripe boundaries). The tail mirror's active lay 0.1 um from the
  pads (Pad.d1R asks 11.2 um; fix: the mirror moved up and the cores with it).

## The macro's eye

The macro's own eye row (macro_eye_height, at least 150 mV at every corner: the prbs bench's sources
and PRBS7 at the drawn pads, 20 fF on each output pin, benches/macro_prbs.sp on the macro's own netlist)
failed as first drawn: 43.33 mV at ss_105c to 58.67 mV at tt, and the width 0.586 and 0.590 UI at
ss_0c and ss_105c (`signoff sim signoff/genpadrx_macro.toml macro_prbs` at the five corners, on tree 5355dce's drawing).
Every eye of Results is on ip/genpadrx.sp, whose outputs carry the buffer cell's extraction and the
benches' 20 fF; no bench had simulated the pins' wiring. Three attempts; the height is still missed,
pending.

- **Cause: the outputs' run.** OUT_P and OUT_N left the buffer on a run of seven 1 um lines 1 um apart
  (Metal4 rows under the VDD strap, then Metal5 up the channel), about 650 um under the VDD strap, the
  riser beside the clamp and the block's VDD fingers, OUT_P beside TRIM2. The extraction put 91.8 fF on OUT_P (35.8 fF of it to TRIM2, 35.2 fF to OUT_N) and 76.2
  fF on OUT_N; the 35 fF between the outputs counts twice in the differential load of each 560 ohm load.
- **Attempt 1: the outputs alone.** The five static pins keep the channel; OUT_P and OUT_N run on a path of
  their own, 1 um Metal5, under a slit of the VDD strap each, then up under two slits of the VSS sheet to
  the top edge, 20 to 30 um apart, with no TopMetal2 over them above the sheet. 59.5 and 57.4 fF (1.4 fF
  between them). Eye 101.33 mV at ss_105c_bcs to 128.28 mV at ss_0c (124.32 at tt); the width 0.848 to
  0.904 UI, met. The macro's return loss at tt read 1.366 dB against 1.374 (the buffer's input sees less
  of its output load).
- **Attempt 2: the feeds apart.** The N2, N3 and RX feeds ran up their bay 2 um apart over 150 to 300 um:
  25.2 fF from N2 to N3 and 36.2 fF from N3 to RX, across the segments. N2 and N3 step west above the
  pad's lead, so the three stand 7 and 11 um apart (17.8 and 15.2 fF), each feed as long as before within 2
  um. Eye 104.23 mV at ss_105c_bcs to 131.99 mV at ss_0c (127.97 at tt); the return loss 1.47 dB at tt,
  1.38 to 1.53 dB over the five corners (`signoff run signoff/genpadrx_macro.toml`; the same figures in the
  clean-clone CI of tree f20768c).
- **Attempt 3: the buffer at the pins (a trial on attempt 2's netlist).** The buffer moved to the top
  edge, its outputs at the pins (the cell's own 6 fF and the pins' 20 fF alone) and each gate carrying the
  58 fF that attempt 1's path puts on a line: 186.08 mV at tt, but 149.96 mV at ff_105c and 144.05 mV
  at ss_105c_bcs. Not drawn: it misses too, and it would set the pair's thin gates 700 um from the
  secondary stage that holds them, a path that no HBM or CDM bench models.
- **What limits it: the line.** Trials on the netlist as first drawn, at ss_105c_bcs, each output's
  wiring cut to the cell's 6 fF: 148.65 mV; with the coupling between ladder nodes removed as well,
  166.22 mV; with the feeds' inductance removed instead, 177.06 mV. Each femtofarad more on an output
  costs 0.8 to 1.0 mV there. So the eye needs the buffer within about 15 fF of its pins and the feeds'
  coupling and inductance cut far below what attempt 2 reached: the macro's line (section above) limits
  it as much as the outputs' wiring, and both ask a new floorplan.
- **The model no longer agrees with the macro.** The real-number model takes its poles from block runs
  on ip/genpadrx.sp: 241.87 mV at tt (`signoff sim signoff/genpadrx.toml model --corner tt` on tree 46b695e's netlists), against
  127.97 mV at the macro's pins, 89 %. It has no part for the feeds or the output wiring.
- **On the way.** The macro's netlist was written as genpadrx holding the wiring as one instance; signoff
  reads a probe of the schematic's path (xdut.xw.tail) as a flat cell's net (xdut.xw_tail), so the
  return-loss bench's hint on the tail had been ignored and the new bench could not read the clamp's gate.
  layout/macro_netlist.py now writes one flat cell, the wiring's own nets as xw_NET (the return loss read
  the same 1.37 dB). At a 2 ps step ngspice stopped on the macro's netlist with 'timestep too small' at
  15.6 ns (tt, KLU and Sparse 1.3 alike); the macro's bench holds the step to 1 ps.
- **Not in the figures.** The extraction is capacitance only, so each output line's resistance (about 61
  and 63 ohm on paper, Magic's 88 mohm a square of Metal5) is not in the eye; it would lower the eye
  further.
- **The bench over the CI budget, and the mirror merged.** On the machine where CI runs now, the clean-clone
  `.ci/run` of tree 5355dce (before this bench) took 88.3 CPU-minutes (5191 s user, 104 s sys) against the
  budget of 90, where another machine had read 48.7 for the same code (tree 3c7c073); with the macro's eye bench (tree
  46b695e) 100.2 (5897 s user, 113 s sys): over. The tail mirror's extraction was simulated one instance a
  finger, 144 of the IP's 257 MOS instances. Merged device by device as the buffer is (its two devices
  each one instance, the dummies kept; merge_fingers.py now matches Magic's lower-case inner nets), the
  prbs bench at tt ran 65.3 s of ngspice against 134.6 s with the same eye, tail current and tail node.
  The model bench's front-end .dc then met 'singular matrix' at IREF at ss_0c; more Newton iterations and
  gmin steps in that deck cleared it with its tables within 0.5 uV. Tree f20768c: 48.0 CPU-minutes (2803 s
  user, 76 s sys); of the genpadrx run's 533 figures 157 moved, by at most 0.085 % (hbm_degraded_vrev at
  ss_0c, zap 7, 2.84364 to 2.84121 V), and no row's worst figure moved at three digits.

## The eye row's input amplitude

The datasheet's eye_height row (Results, Rows of the specification) gave its drive as "100 mV pp
differential from 50 ohm", and the README's results table as "100 mV", without saying where the 100 mV
is taken. The noise section and the real-number model refer their inputs to the sources' open-circuit
voltage, so a user could read it as 100 mV open circuit: half the prbs bench's amplitude at the pads, and
an eye well under 150 mV.

- **Cause.** The row repeated the specification's words and left out the specification's reading of
  them (Reading of the rows: the swing that a matched 100 ohm load would see). The benches were right:
  the prbs and macro_prbs benches drive 200 mV pp open circuit from two 50 ohm sources, 100 mV pp into
  the matched 100 ohm.
- **Fix (documents only, no bench run).** The row now reads "100 mV pp differential into the matched
  100 ohm (200 mV pp open circuit from two 50 ohm sources)"; the README's row and the two eye plots'
  captions say "100 mV pp at the pads". The plots' own titles (doc/plots.py) still read "100 mV in":
  they are drawn from a signoff run's waveforms and were not redrawn.

## The plots' captions

Read at the review of the amplitude's fix: the datasheet's captions of the return-loss, eye, model and
HBM plots gave figures of an earlier run with five blocks extracted (the eye 189.39 mV, the model
0.99 %, the zap's Vgs 1.59 V), while the plots, redrawn for commit 566ea78, show a run with all six
(191.4 mV, 0.46 %, about 1.2 V). Cause: the plots were redrawn and their captions not read again. Fix:
each caption gives the figures its plot shows, with the rows they equal, and names the commit the plots
were drawn for; the README's note on its two plots the same. Documents only, no run.
