Review table
============

Every finding of the design review (*genpadrx: design review of the plan*), each with its failing case
in one line, its severity, the fix (or why there is none) and the test or run that covers it: R1 to R12
from its review of the plan, C1 to C8 from its section "Review of the first cut (as built), before
the core is drawn", D1 to D7 from its section "Review of the drawn and modelled IP (the
specification built)", and E1 to E6 from its section "Review of the whole front end drawn (the stresses
and views added)"; M1 and M3 are faults of the drawn macro found after the review, M2 one of the
datasheet's wording. S1 to S3 are three cases of a
second reading of the plan and the specification, with nothing simulated, that held for the plan as written; this table is their only record.

Severity: the first cut's and the drawn IP's reviews grade each case. The plan's review grades none, but each of its
three readings stopped at five serious faults, so R1 to R12 read "serious" with the reading that found
them (O: ordinary operation; L: limits, errors and mode changes; B: the budgets). S1 to S3 were not
graded. A "departure" is where the design as built departs from the plan's fix.

"signoff run" is ``signoff run signoff/genpadrx.toml``: every corner (tt, ss_0c, ss_105c, ff_105c and
the project's ss_105c_bcs) on the capacitance-only extraction of all drawn blocks (six since design
review E1), unless a row says otherwise; its figures are those of the last such run, the clean-clone CI
of tree a3e402c (README, Results), for the E rows; figures of the rows before them are those of their
own runs where they name one. Figures of earlier runs are named as such. Bench and row names are those of the sign-off configuration and its limits; a
bench that "prints" a figure without a named row has no row that judges it. The tests under tests/ run
in CI (``make test`` runs pytest first); the one-device decks under char/ run by ``make char``,
outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 35 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The buffer's gate far above its budget: gain 2.5 from 200 ohm needs W 60 to 80 um (150 to 210 fF
       of gate, not 35) and leaves the tail node at 0.02 to 0.10 V at ss_0c.
     - serious (O, B)
     - Pair at L 0.20 um, W 36 um, 1 mA tail (1.5 mA since D4), 560 ohm loads (ip/cml_buffer.sp): Vgs(in)
       0.563 V at ss_0c at 1 mA against the 0.62 V budget (char/pair_vgs.sp; *Characterisation*, section "Buffer pair"); the
       gate's real load goes to the sizing tool through models/rx_load.csv.
     - Bench buffer at every corner prints gain_db, f3db_ghz, cin_ff and vtail_v; rows buffer_gain
       (>= 6.02 dB) and buffer_bandwidth (>= 5 GHz). Bench prbs prints vtail_v.
   * - R2
     - The tail mirror in triode at ss_0c (V(TAIL) 0.07 to 0.10 V against 0.15 V), so the tail current
       follows VCM, not IREF.
     - serious (O)
     - A reference with a level-shifted drain (ip/tail_mirror.sp). Departure: the tail holds by the
       matched Vds, not by the plan's 0.1 V Vdsat (Vdsat 0.23 V against a 0.24 V tail node at ss_0c); the
       tail current stays within -2.9 to +1.3 %.
     - Row tail_current (prbs.itail_ua within 900 to 1100 uA) at every corner.
   * - R3
     - The sparam bench's ports at dc 0: the pads at 0.39 V, the pair off, return loss about 19 dB where
       it is 12 to 14 dB (a false pass), and no insertion loss.
     - serious (O)
     - Sparam ports at dc 0.8; insertion loss from an .ac driven by the prbs sources.
     - Row pair_bias (sparam.id_pair_ua within 400 to 600 uA) at every corner; bench sparam prints
       il_8g_db.
   * - R4
     - The trim switches' capacitance (30 to 125 fF on each off leg) puts every code at 44 to 45 ohm at
       8 GHz.
     - serious (O)
     - Switches at 27 % of their leg (ip/rx_term.sp); the sizing tool takes rx_term's Y(f) at code 100
       (char/rx_load.sp). Departure: the trim spans +17.6 % to -10.1 % about code 100 (uniform binary
       steps of 0.75 mS with code 100 at 50 ohm cannot be symmetric), which covers the rppd sheet's
       +-10 %.
     - Bench sparam at every corner prints rterm000_8g_ohm, rterm100_8g_ohm and rterm111_8g_ohm.
   * - R5
     - A powered deck that starts from a supply step fires the RC clamp (0.15 to 0.3 A for 0.1 to
       0.35 us), so the bench measures the clamp, not the IP.
     - serious (O)
     - Powered transients start from .op and print the clamp gate.
     - Rows clamp_quiet_sparam, clamp_quiet_prbs, clamp_quiet_power and clamp_quiet_leak (clamp gate
       below 50 mV).
   * - R6
     - The HBM figure rests on PSP junctions with no series resistance: a peak Vgs of 3.3 to 5.5 V where
       the schematic alone reads about 1.3 V.
     - serious (L)
     - Each section's on-resistance as a model outside the drawn core (models/diode_ron.sp) and a
       high-current forward law on every ladder and secondary junction (models/esd_junction.sp), both
       from the kit's ESD diode data, since the MOS cards drop 14 to 16 V at 1.33 A for 100 um
       (char/junction_iv.sp). A model decision (*Characterisation*, section "Ladder junctions at HBM
       current").
     - Bench hbm prints vgs_peak_v; row hbm_vgs (<= 3.0 V, zaps 1 to 4) at every corner.
       char/junction_iv.sp (make char).
   * - R7
     - In zap 4 (-pad to VDD) the pair's gate to drain holds the rail plus a diode drop (>= 3.3 V), and
       the off trim switches and the tail mirror the same, while Vgs reads about 1 V.
     - serious (L)
     - A VDD-to-GATE two-diode string in the secondary stage; trim drivers and mirror in sg13_hv; a
       GATE-to-VSS string for zap 1; the trim gates driven between VCM and VSS. Departure: the trim
       inverters run from VCM, not VDD; rx_term keeps its VDD pin for the port order.
     - Bench hbm prints vox_peak_v over every sg13_lv device; row hbm_vox (<= 3.0 V): worst 2.39 V
       (ss_0c, zap 4, signoff run).
   * - R8
     - One RC and one inverter cannot both hold through the zap (at 71 ns on-time 0.83 A still flows and
       the rail runs away) and stay off in the ramp (about 27 mA at tau 500 ns).
     - serious (L, B)
     - Trigger and hold apart (ip/rail_clamp.sp): a rail-level hold that regulates the rail near 1.75 to
       2.15 V in the HBM tail and lets go after a power-up. Departure: the first cut's inverter tripped
       at 0.43 to 0.49 VDD, not near 0.3 VDD (a 0.3 VDD trip needs a PMOS too weak to lift the clamp gate
       in a zap); its PMOS is now 240 um (C3), which lowers the trip somewhat (not measured alone). The
       first cut's thin release margin is C2.
     - Bench hbm prints vrail_late_v and ton_ns; the ramp bench runs to 5 us, row ramp_current: worst
       0.0885 mA (ss_0c, signoff run); row clamp_release (<= 2 uA): worst 0.22 uA (ff_105c).
   * - R9
     - The clamp's width squeezed from both sides: 6 to 8 mm to carry 1.33 A at ss_105c, while 6 mm leaks
       1 to 3 uA against 2 uA at ff_105c.
     - serious (L, B)
     - W_min 5.0 mm and W_max 73 mm at L 0.45 um from char/clamp_ion.sp and char/clamp_ioff.sp
       (*Characterisation*, section "Clamp device width"); 10 mm used. Departure: the plan said 5 to
       8 mm; the 10 mm with a 15 pF gate kick are for the zap's first-nanosecond peak.
     - char/clamp_ion.sp and char/clamp_ioff.sp (make char); row leakage (<= 2 uA at 1.32 V, 105 C) and
       bench hbm at every corner.
   * - R10
     - In zap 1 the reverse NMOS at T1 holds 5.1 to 9.4 V against the 5.3 V hv BVDSS, which the cards
       (breakdown near 10 V, no snapback) cannot show.
     - serious (L)
     - The plan's fix: primary diodes sized so that T1 stays within 2.0 V of its rail, the rail at 2.5 V.
       Departure: the ladder as built (sized to 12 GHz, 35 % at T1; S3) holds the pad 2.54 to 2.68 V
       beyond its local rail in zaps 1 and 4 (the 8 GHz ladder 2.32 V at tt), so the reverse stress is
       held by the row itself, not by that margin.
     - Bench hbm prints vrev_peak_v over every ladder node and the rails; row hbm_vrev (<= 5.0 V): worst
       4.54 V (ss_105c, zap 4, signoff run); hbm_pwr_vrev 4.69 V (ss_0c, zap 1).
   * - R11
     - The offset target cannot close at the budgeted pair: sigma about 5.2 mV at W 14 um, L 0.13 um (Avt
       3.9 mV um, 2 nm of L mismatch).
     - serious (B)
     - Pair W L 7.2 um2, gm/Id near 12; loads 3 x 6.2 um.
     - Row offset (sigma of 30 fixed-seed samples, <= 5 mV): 2.87 mV at tt (signoff sim; the buffer and
       mirror alone, the drawn pair and loads extracted with each device's own fingers merged into one
       instance, so each device draws its mismatch once, as the kit draws one device; design review
       E5). On Magic's one instance a finger, which averages dL and dW over the fingers: 2.01 mV.
   * - R12
     - The segment inductance came from the wrong section count and ignored the heavy end nodes: 187 pH
       falls to 12.5 dB with the real end loads.
     - serious (B)
     - The sizing tool (genpadrx/sizing.py) takes the node capacitances and the load's Y(f) and sets each
       segment from the load end.
     - tests/test_sizing.py (closed-form cases); bench sparam at every corner (row return_loss).
   * - S1
     - The secondary stage's diodes and string sat on bare junctions in the HBM bench, which flatters the
       gate voltage.
     - not graded
     - The secondary's diodes and strings on their own core ports (GN, GP, GS, and GV for the zap 1
       string), each with an on-resistance model scaled by its edge and the primaries' high-current
       junction law (ip/esd_ladder.sp). Departure: the ladder core has these four more ports.
     - No row or test isolates it; bench hbm (rows hbm_vgs, hbm_vox, hbm_vrev) simulates ip/esd_ladder.sp
       with these models.
   * - S2
     - The clamp can latch after a fast power-up at fast, cold silicon with high supply and high
       resistors, where its hold is strongest, a point that no corner of the specification reaches.
     - not graded
     - The project's corner ff_0c_wcs (ff, 1.32 V, 0 C, wcs passives), and ss_105c_bcs (ss, 1.08 V,
       105 C, bcs passives), where the hold is weakest and the time constant shortest, for HBM. D2 dropped
       ff_0c_wcs: it was worst for no binding row, and its release limit (1.74 V) lay above ff_105c's.
     - Every row at ss_105c_bcs (signoff run), row clamp_release among them (worst 0.220 uA at ff_105c);
       ff_0c_wcs ran every row until D2.
   * - S3
     - The planned sizing tool took every node capacitance as given and set only the inductors, leaving
       the heavy pad node unmatched (11.3 dB for the case's example).
     - not graded
     - --cdiode: the tool chooses the split (at least a set share at T1) and L1 to L3 together for the
       least return loss over the band. Sized to 8 GHz with half at T1 it read 15.82 dB ideal at tt; the
       ladder as built is sized to 12 GHz with 35 % at T1 (a departure from the plan's half, for the
       12 GHz stretch; the plan's purpose for it, the reverse stress under 5.0 V, still holds: hbm_vrev
       4.54 V; the pad side reaches 2.54 to 2.68 V beyond its local rail in zaps 1 and 4, as the 8 GHz
       ladder did 2.32 V at tt, past the plan's 2.0 V: the budget's figure is missed, its purpose held),
       12.2 dB ideal over 0.1 to 12 GHz (*Failures*, section "The 12 GHz stretch").
     - tests/test_sizing.py: test_section_method_review_example reproduces the case for the section
       method alone (a reflection of 0.27); test_joint_split_meets_the_design_margin holds 15 dB to 8 GHz
       with the joint split.
   * - C1
     - A zap into PAD_P with VDD on at 1.32 V through 2 nH: RC starts at VDD, CG peaks at 0.18 V and the
       clamp stays off (tt: rail 3.59 V, pad 5.10 V, gate to bulk 2.88 V).
     - high
     - The clamp fires from the powered state: a 40 ohm rppd in the inverter NMOS's source lets the gate
       kick lift CG while that NMOS is on, and an edge trigger (a 20 ns RC on VDD driving a PMOS that
       turns on an NMOS pulling RC) hands the clamp to the hold once the edge is past (ip/rail_clamp.sp).
     - The powered zap (benches/hbm.sp with powered = 1: VDD 1.32 V through 2 nH and 0.1 ohm, from .op,
       +-2 kV into PAD_P, pads on 50 ohm at 0.8 V); rows hbm_pwr_vox (<= 3.0 V) and hbm_pwr_vrev
       (<= 5.0 V) at every corner (signoff run, the source edge at 100 ps). Worst: hbm_pwr_vox 2.66 V
       and hbm_pwr_vrev 4.69 V (ss_0c, zap 1); as built the first cut read rail 3.6 V,
       pad 5.1 V, gate to bulk 2.9 V at tt.
   * - C2
     - A 10 ns power-up to 1.50 V at ff_105c latches the hold, drawing hundreds of mA; an LDO's 10 %
       overshoot on 1.32 V reaches 1.45 V.
     - medium
     - The hold's detector NMOS halved (4 to 2 um), so the hold lets go from a higher supply.
     - Row clamp_release_overshoot (0 to 1.45 V in 10 ns, settling to 1.32 V over 100 ns; <= 2 uA at
       5 us) at every corner; benches/release_search.sp prints the highest supply that still lets go (a
       bisection, within 21 mV) with the stretch row clamp_release_max (aim 1.6 V). Worst: 0.220 uA
       (ff_105c); the highest supply that lets go reads 1.64 V (ff_105c) to 2.03 V (ss_0c), against
       1.45 V to 1.50 V as built at ff_105c.
   * - C3
     - The hold is a regulating loop (the rail near 1.75 to 2.15 V in the HBM tail) whose stability no
       bench showed.
     - medium
     - The inverter's PMOS narrowed from 400 to 240 um: its current into CG followed the rail (a second
       integrator beside the rail's capacitance) and the recovery rang back over the settled value; the
       clamp device keeps 10 um fingers (20 um ones rang once more). *Design failures*, section "Clamp
       fingers and the hold loop", has the attempts.
     - benches/clamp_loop.sp (the clamp alone regulating a rail fed 0.4, 0.8, then 0.2 A with 1 ns edges,
       10 pF or 1 nF on the rail) prints each step's overshoot and the excursions beyond +-10 mV of the
       settled value; row clamp_loop_rings (<= 2) at every corner. Worst: 2 (1 nF at tt, ss_0c and
       ss_105c_bcs: the dip and the hold's slow tail, no overshoot); 1 at every corner with
       10 pF.
   * - C4
     - No schematic carried estimated wire loads, while the sizing tool budgeted 10 fF at each ladder
       node and beside the pad, and the eye had 12 % margin at ss_105c_bcs.
     - high
     - Every net of rx_term, cml_buffer and tail_mirror carried an estimated wiring capacitor with its
       length and the kit's per-um figures until the three were drawn (see D1 to D6), when their
       extraction took its place; the links between the core's taps and the line segments are
       models/tap_wire.sp (20 to 30 um, the coils beside the core) in the benches of
       signoff/genpadrx.toml; the drawn macro's feeds are longer (183 to 516 um), their capacitance in
       the macro's own extraction and their inductance on paper in its row macro_return_loss (missed,
       pending); the drawn cells take their extraction; the sizing tool's --cfixed holds the
       extracted tap capacitance (Makefile; *Characterisation*, section "The drawn core's wiring on the
       ladder nodes").
     - Every bench of signoff run (all five blocks extracted); the core as now drawn extracts
       within 1 fF of the tool's input at node 1, 20 fF under at node 2 and 14 fF over at node 4 (the
       tool's optimum is flat and the re-sizing stopped there; *Characterisation*, the same section).
   * - C5
     - The HBM bench had no bus resistance: zap 1's vox was 2.36 V against 3.0 V, so 0.48 ohm of bus at
       1.33 A takes the whole margin.
     - high
     - models/bus.sp: the VDD and VSS straps between the supply pads, each core, the clamp and the
       decoupling block as resistances, first from the floorplan (TopMetal2, 40 um, 0.10 ohm on the worst
       zap path) and now from the drawn macro's TopMetal2 straps (layout/genpadrx.py; the floorplan
       document, section "The straps' resistance": 9.6 squares, 0.14 ohm on zap 1's path, 14.5 mohm/sq
       at its maximum); the top cell puts each block on its local rails.
     - hbm and the powered zap read every stress on the local rails (rows hbm_vgs, hbm_vox, hbm_vrev,
       hbm_pwr_vox, hbm_pwr_vrev; signoff run of signoff/genpadrx.toml in the clean-clone CI of tree
       e8baa4d, the drawn straps). Worst: hbm_vox 2.64 V (ss_105c_bcs, zap 4), hbm_vrev 4.59 V
       (ss_105c_bcs, zap 4), hbm_pwr_vox 2.78 V and hbm_pwr_vrev 4.93 V (ss_0c, zap 1).
   * - C6
     - The fast, hot, low-supply crossing (ff, 105 C, 1.08 V, bcs passives) was never run.
     - medium
     - None needed: no block missed a row or stopped working at ff, 105 C, 1.08 V with bcs passives.
     - Each block's shortest bench once there, outside CI (*Characterisation*, section "The fast, hot,
       low-supply crossing"): the least margin is the buffer's gain, 6.53 dB against 6.02 dB. Run on the
       ladder sized to 8 GHz and not repeated on the ladder sized to 12 GHz (the buffer, mirror and
       clamp benches there do not hold the ladder).
   * - C7
     - The kit's LU.b, as signoff runs it, passes a long N+ area that touches a tie's halo (a 100 um x
       2 um bar with one tie at its end passes).
     - medium
     - layout/lu_distance.py measures the farthest point of N+ active in p-well from a substrate tie in
       each drawn cell; the kit's LU.b stays open as a 'tool:' row (lu_b_halo).
     - tests/test_lu_distance.py (a 30 um bar reads 30 um and fails; two bars in both orders; a missing,
       cut or garbled GDS fails); the row lu_distance (<= 20 um) in each analog configuration:
       esd_ladder_core 7.61 um, rail_clamp 11.61 um.
   * - C8
     - benches/eye.py and benches/prbs7.py, the project's own measurement, had no tests, and the review
       table was split in two records, one without severity.
     - low
     - Known-answer tests of both scripts, and this one table (the plan's review table folded in). The
       tests found two faults in eye.py, both mended there: an inverted output passed its correlation
       check (its height read -200 mV and its width 1.0 UI; it now exits), and a text file stopped it
       with a traceback rather than a message.
     - Done by tests/test_eye.py (a synthetic PRBS7 output on an uneven grid reads its known height and
       width; twice the amplitude reads twice the height; 20 ps of spread crossings take 0.2 UI off the
       width; an inverted or flat output, a missing, short or garbled file fail with a message),
       tests/test_prbs7.py (the 127-bit maximal-length sequence; the PWL pair's levels, antiphase and
       25 ps edges; benches/prbs7.inc as generated) and this table.
   * - D1
     - The sign-off cannot finish on a two-core machine: the clean-clone .ci/run took 400 CPU-minutes;
       the extracted clamp's 1115 MOS fingers set every bench's cost (prbs at tt 914 s).
     - high
     - layout/merge_fingers.py merges each group of identical parallel fingers of the ladder core's and
       the clamp's extraction into one device (m = count, junction areas summed, every capacitor kept);
       `make merged` runs it after `signoff extract`, and the cells' extracted keys name its output. The
       mirror is never merged; the buffer's devices are merged each into one instance of its own fingers
       and never with another (design review E5).
       *Design failures*, section "The extraction's fingers merged", has the one fault met.
     - tests/test_merge_fingers.py (identical parallel devices merge; drain and source swapped merge
       with their areas; other sizes or nets do not; every capacitor kept; a zero junction area is not
       turned round; a garbled netlist fails). prbs at tt on the merged core and clamp: 207.97 mV and
       0.9845 UI in 38.5 s, against the same on Magic's netlists in 605 s; ramp at tt 0.0718151 mA on
       both (the tree before the three blocks were drawn). The whole .ci/run on a clean clone:
       42.0 CPU-minutes (2475 s user, 45 s sys; exit 0, SIGNOFF PASS on all six configurations) against
       60 (tree 2357f57); with D7's benches 80.7 CPU-minutes (4781 s user, 60 s sys; exit 0) against 90
       (tree 2a766b9), and 92.8 on tree 978b55a (5501 s user, 66 s sys; exit 0): over 90, pending
       (ci_cpu_minutes), after the savings in *Design failures*, section "Sign-off time with design review
       D7's benches"; each bench's share in *Characterisation*, section "Sign-off time". On the machine
       where the CI of design review E1 to E5 ran (tree a3e402c, all six blocks): 47.6 CPU-minutes,
       met (E6).
   * - D2
     - Six corners, where the specification allows five.
     - medium
     - ff_0c_wcs dropped (worst for no binding row), the reason written beside the corners in
       signoff/genpadrx.toml.
     - signoff run: five corners, every row at each.
   * - D3
     - `make` on a fresh clone stopped at a missing .venv/bin/python; only .ci/run made the venv.
     - medium
     - Every Makefile target that runs the project's Python depends on .venv/installed, which makes the
       venv and installs the packages; `make` and `make test` need nothing else than the tools on the
       machine.
     - A fresh clone of this tree with an empty HOME: `make` at first made the venv and stopped (the venv's
       rule came first in the Makefile; *Design failures*, section "The main command on a fresh clone");
       with `.DEFAULT_GOAL := all` it sized the ladder (models/ladder_values.sp unchanged), drew the five
       cells, merged the extraction and ran every bench at tt, every row met there (7 min 39 s, 9.9
       CPU-minutes). With D7's benches it stopped at the CDM bench, whose binding miss signoff sim
       reports by its exit status (*Design failures*, section "The main command on a fresh clone");
       with benches/sim_check.py (tests/test_sim_check.py) `make` on a fresh clone of tree 94718cc with
       an empty HOME exited 0 after every bench at tt (18 min 57 s, 24.7 CPU-minutes), the misses
       at tt those on signoff/pending. `make test` on a clean clone with an empty HOME is the CI run
       (D1).
   * - D4
     - The tightest margins sat where the power budget was unused: the eye 164.2 mV at ss_105c_bcs, at
       1.31 mW of 6 mW.
     - medium
     - The buffer's tail at 1.5 mA (mirror 1:15), the pair and loads unchanged, the bias rows re-centred;
       the stretch row eye_height_margin (>= 180 mV at every corner). One recorded attempt (*Design
       failures*, section "The eye's margin"), three other variants beside it.
     - eye_height_margin: 189.39 mV at ss_105c_bcs (signoff run), power 1.88 mW. What it and the drawn
       blocks cost other rows is in the README, Results: the eye width 0.965 UI (was 0.977), the 12 GHz
       return loss 11.24 dB (was 11.78), the HBM gate stress 1.66 V (was 1.48), the buffer's bandwidth
       6.37 GHz (was 6.81), each still within its row.
   * - D5
     - GATE's n-well (the VDD-to-GATE string's second diode) is capacitance on the thin gate that the
       extraction of metal leaves out.
     - low
     - models/gate_well.sp: the drawn well's junction to the substrate from the kit's nearest junction
       data (its isolation box's outer junction), with the kit's series resistances and knee, in
       ip/esd_ladder.sp (XNWG); layout/draw.py checks its sides against the drawn well. *Design
       failures*, section "GATE's n-well", has two cuts that failed.
     - char/gate_well_cap.sp: 20.1 fF at 0.8 V, 26.6 fF at 0 V (tt). With it, against without (prbs and
       sparam, every corner): eye 189.39 against 192.3 mV at ss_105c_bcs, 239.87 against 244.32 mV at tt;
       return loss to 12 GHz 11.24 against 11.57 dB (ff_105c); to 8 GHz 13.47 dB (ss_105c) both. hbm zap 1
       at tt and ss_0c: gate stress 1.587 and 1.661 V with it, 1.586 and 1.661 V without.
       *Characterisation*, section "GATE's n-well".
   * - D6
     - The layout plots could not be read (500 x 320 pixels of outlines).
     - low
     - doc/plots.py renders each drawn cell with KLayout's LayoutView and the kit's layer properties at
       1600 pixels, with a legend, after checking that the GDS is the one that the signoff run extracted.
     - doc/layout_esd_ladder_core.png, layout_rail_clamp.png, layout_rx_term.png, layout_cml_buffer.png
       and layout_tail_mirror.png (`make plots`, this tree).
   * - D7
     - Stresses that no bench applies: zaps into PAD_N and pad to pad, CDM, noise, power-off with the
       link partner on, a Touchstone view.
     - note
     - benches/hbm.sp runs the twelve zaps of the HBM standard (rows hbm_pin_vox, hbm_pin_vrev), the
       protection's rating by bisection (stretch row hbm_rating) and the zaps with the junctions at half
       their modelled current (stretch rows hbm_degraded_*); benches/cdm.sp, field-induced CDM after
       JS-002 (rows cdm_vox, cdm_vrev at TC 250; cdm500_* as stretch rows); benches/noise.sp (row
       noise_out_rms); benches/poweroff.sp (rows poweroff_vox, poweroff_vrev; stretch rows poweroff_vdd,
       poweroff_ipad); `make touchstone` (benches/touchstone.sp, benches/touchstone.py). *Design
       failures*, sections "The protection's rating", "Power-off with the link partner on" and
       "Field-induced CDM", hold three attempts for each miss. The datasheet's "Not simulated" list
       was brought to what is still not simulated.
     - signoff run (clean-clone CI, tree 2a766b9): hbm_pin_vox 2.38 V, hbm_pin_vrev 4.57 V, noise_out_rms
       0.813 mV, poweroff_vox and poweroff_vrev 0.83 V, poweroff_ipad 0.494 mA, hbm_degraded_vox 2.92 V:
       met. Missed and on signoff/pending with their best figures: cdm_vox 3.09 V and cdm_vrev 9.20 V
       (binding project rows, three attempts each, the rows' out_of_reach; the verdict is therefore
       SIGNOFF OPEN), hbm_rating 2.375 kV against 4 kV, hbm_degraded_vrev 5.62 V, cdm500_vox 3.97 V and
       cdm500_vrev 15.20 V, poweroff_vdd 0.713 V (stretch rows). tests/test_touchstone.py reads the
       Touchstone files with scikit-rf in `make test` (the same CI): Sdd11 at tt and at the return loss's
       worst corner against the sparam bench's rl_min_db; tests/test_touchstone_writer.py checks the
       writer on cases in tests/cases/.
   * - E1
     - CDM at TC 250 missed (cdm_vrev 9.20 V, cdm_vox 3.09 V): the pad section's on-resistance and a
       3.3 V rail on 10 pF of decoupling, and three attempts that only enlarged.
     - high
     - The ladder weighted to the pad: the sizing tool's --rl-min (tests/test_sizing.py) for 0.1 to
       8 GHz, 69.3 % of the same 480 fF a leg at the pad node (35 % before), the core redrawn; the new
       leaf block decap (ip/decap.sp, layout/decap.py: sg13_hv NMOS in inversion under a MIM a tile,
       5 x 20 tiles, 0.096 mm2, 315 pF at 1.2 V) on the clamp's node, with its own configuration
       signoff/decap.toml (DRC, LVS, its row decap_c, lu_distance) and its layout key in the models
       configuration; the leak and clamp_loop benches hold it. The 12 GHz stretch given up; the clamp's
       inverter PMOS at 120 um for the hold loop with the block on the rail. *Design failures*, sections
       "Field-induced CDM" (attempts 4 to 7, each a record) and "CDM by design".
     - signoff run: cdm_vox 2.45 V and cdm_vrev 4.74 V at worst (ss_0c), met, their out_of_reach
       removed; return_loss 12.02 dB (ss_105c); leakage 0.321 uA, ramp_current 0.088 mA, clamp_release
       0.216 uA, clamp_loop_rings 2, hbm_pwr_vrev 4.95 V (ss_0c), poweroff_ipad 0.496 mA, all met.
       signoff run signoff/decap.toml: SIGNOFF PASS, decap_c 314.6 pF at ss_0c. Stretch rows now
       missed and on signoff/pending: return_loss_12g 4.27 dB, hbm_vrail 2.71 V, hbm_degraded_vox
       3.28 V.
   * - E2
     - The CDM bench was one package: the die's capacitance to the field plate and the decoupling fixed.
     - medium
     - benches/cdm.sp takes cdie and cdec as parameters (defaults as before, the TC 250 figures the same
       to the printed digit on the tree before the redesign); `make cdm-dies` runs three dies at tt; the
       rating mode (bench cdm_rating, stretch row cdm_rating, aim 6.4 A): a bisection over the TC on
       the two discharges that fail first, the other two verified at the TC found.
     - signoff run: cdm_rating 3.42 A at TC 265.6 V at every corner (1.18 A before the redesign), missed
       against 6.4 A and on signoff/pending. The die table: *Characterisation*, section "Field-induced
       CDM over package sizes".
   * - E3
     - Three rows that could not fail: noise_out_rms against 10.67 mV; poweroff_vox and poweroff_vrev
       against 3.0 and 5.0 V where no source exceeds 0.85 V.
     - medium
     - noise_out_rms at most 2.0 mV (28 mV of the eye at Q = 7.03); the two power-off stress rows
       dropped (the bench still prints them); poweroff_ipad binding at 1 mA.
     - signoff run: noise_out_rms 0.814 mV (ss_105c), poweroff_ipad 0.496 mA (ff_105c, 1 kohm): met.
   * - E4
     - The tail mirror at the edge of saturation at ss_0c; a lower common mode untested.
     - low
     - benches/tail_vcm.sp: the buffer and its mirror at one operating point with the inputs at {vcm};
       row tail_current_vcm075 (1350 to 1650 uA, VCM 0.75 V, every corner). The headroom was not
       changed: the row is met.
     - signoff run: 1354.1 uA at ss_0c (-9.7 % of 15 IREF, met by 4 uA), 1440.3 uA at tt; tail_current
       at 0.8 V 1423.9 uA at worst.
   * - E5
     - The offset averaged the kit's per-instance dL and dW draws over the pair's fingers.
     - low
     - layout/merge_fingers.py --schematic merges each schematic device's own fingers into one instance
       and never two devices (tests/test_merge_fingers.py); the buffer's `extracted` key names that
       netlist (`make merged`).
     - offset at tt, 30 fixed seeds: 2.87 mV on the merged buffer (the row's), 2.01 mV on Magic's one
       instance a finger (`signoff sim ... offset --corner tt`); met (5 mV).
   * - E6
     - The CPU-minutes of the same tree differ between machines.
     - note
     - The budget is measured where CI runs: README, section "Sign-off time"; the row ci_cpu_minutes left
       the pending list once a run where CI runs held it.
     - The whole .ci/run on a clean clone of tree a3e402c, on this session's machine, where its CI runs:
       47.6 CPU-minutes (2775 s user, 78 s sys), exit 0, against 90; SIGNOFF PASS on all seven
       configurations. Not run on two cores.
   * - M1
     - The macro's output wiring (91.8 fF, OUT_P beside TRIM2) closed its eye to 43.33 mV.
     - serious
     - Outputs on their own path (59.79 fF); feeds spread apart.
     - macro_eye_height: 103.99 mV at ss_105c_bcs (CI of tree ec65480), pending; the line limits it.
   * - M2
     - The eye row's "100 mV" did not say whether open circuit or at the pads.
     - low
     - Datasheet and README: 100 mV pp at the pads, 200 mV pp open circuit.
     - Documents only; no bench run.
   * - M3
     - TopMetal2 slits of 3 um (122 to 273 um long) and one 4 um gap (296 um) beside wide straps: TM2.bR asks 5 um.
     - serious
     - Slits bridged every 45 um at most; own measurement layout/wide_space.py; fault tm2_slit_unbridged.
     - tm2_wide_run: 43.00 um, at most 50 (CI of tree ec65480); tests/test_wide_space.py.
