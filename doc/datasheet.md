# genpadrx datasheet: 10 Gb/s differential receive pad front end, IHP SG13G2

Every figure below names the run that made it. The results come from the last
`signoff run signoff/genpadrx.toml` on the design as now built: all six blocks drawn and simulated as
their capacitance-only extraction, five corners, the ladder sized over 0.1 to 8 GHz and weighted to the
pad (design review E1), the decoupling block in, and the buffer's tail at 1.5 mA (its report build/signoff/genpadrx/report.json and its spec/values.csv, with each bench's
run.log under spec/BENCH/CORNER/), unless a row says otherwise.

## What it is

genpadrx is the receive pad front end of a 10 Gb/s chip-to-chip link. It takes the two pads of a
DC-coupled differential line, protects a thin-oxide (sg13_lv) input to 2 kV HBM, terminates the line
in a trimmed 100 ohm, and delivers the signal through a resistor-loaded CML buffer. It runs from one
supply, VDD = 1.2 V (1.08 to 1.32 V), from 0 to 105 C. It holds field-induced CDM at TC 250 on the
bench's die, and its CDM capability is 3.22 A of peak pin current (see "Field-induced CDM").

```
        pad      T1        T2        T3        T4    RX (line end)
PAD_P ---+--Ron--+         +         +         +      |
         |  Ron--o--[L1]---o--[L2]---o--[L3]---o------+--- rx_term: 50 ohm to VCM, 3 trim bits
       Cpad  D1  |   D2    |   D3    |   D4    |      |
    (fixture)    (dual diodes, esd_ladder_core)       +--Rs--+ GATE --> cml_buffer --> OUT_P/OUT_N
                                                        Ds + two strings (secondary, in the core)
one leg shown; PAD_N has the same ladder (the same core, mirrored).
rail_clamp (one for both legs): RC-triggered 10 mm sg13_hv NMOS from VDD to VSS.
decap (beside the clamp): 315 pF of sg13_hv MOS and MIM capacitance from VDD to VSS.
tail_mirror: IREF 100 uA -> 1:15 -> the buffer's tail (1.5 mA).
```

- **ESD ladder, per leg:** four dual-diode nodes (drain junctions of gate-grounded sg13_hv NMOS and
  gate-tied sg13_hv PMOS) joined by three series inductors (L1 679, L2 150, L3 151 pH). Together they
  form a lumped 50 ohm artificial line, sized over 0.1 to 8 GHz with 69.3 % of the diode capacitance at
  the pad node, the most that keeps 11.5 dB of return loss at the worst corner, so that a charged-device
  discharge meets the largest section first (design review E1; see "The lumped artificial line"). The diodes and the
  secondary stage are one drawn cell, esd_ladder_core. The inductors are drawn in the hard macro only
  (the kit's inductor2, see Integration); the benches of signoff/genpadrx.toml model each as L with
  Q = 10 at 8 GHz (models/line_segment.sp).
- **Secondary stage at each thin gate:** Rs, about 76 ohm of rppd, from RX to GATE; a small hv dual
  diode on GATE; and two strings of two P+/n-well diodes each, one from VDD to GATE and one from GATE
  to VSS. The VDD-to-GATE string's second diode has GATE as its n-well, so that well's junction to the
  substrate hangs on the thin gate; the capacitance-only extraction of metal leaves it out, and the
  level above the core carries it as a model of the kit's nearest junction data (models/gate_well.sp,
  XNWG in ip/esd_ladder.sp; design review D5): 20.1 fF at 0.8 V reverse, 26.6 fF at 0 V
  (char/gate_well_cap.sp, tt).
- **Rail clamp:** an RC trigger (41 kohm rppd, 5.4 pF MIM, tau about 0.35 us at tt), an hv inverter,
  a gate kick capacitor and an edge trigger. A rail-level hold keeps a 10 mm sg13_hv NMOS on through
  the HBM discharge and lets go after a power-up. One drawn cell, rail_clamp.
- **Decoupling:** 5 x 20 tiles, each 32 sg13_hv NMOS fingers of 10 x 1.5 um in inversion (gate on VDD)
  under one MIM: 181 pF at 0 V, 314 pF at 1.2 V, 324 pF at 3 V (char/decap_cv.sp, tt); 315 pF extracted
  at tt, 6 mohm at 1 GHz (signoff run signoff/decap.toml). In a CDM discharge it takes the pad's current
  onto the rail while the clamp's gate is still rising. One drawn cell, decap (0.096 mm2).
- **Termination:** 2 x 50 ohm of rppd at the line end, with the centre tap on VCM. A 3-bit binary
  trim on each side uses sg13_lv PMOS switches (ip/rx_term.sp). One drawn cell, rx_term.
- **Buffer:** an sg13_lv source-coupled pair (36 um / 0.20 um) with 560 ohm rppd loads and a
  1:15 sg13_hv tail mirror, 1.5 mA from IREF's 100 uA (ip/cml_buffer.sp, ip/tail_mirror.sp). Two drawn
  cells, cml_buffer and tail_mirror.

The IP is delivered as hand-written SPICE at transistor level (ip/). layout/draw.py draws all six cells
(`make layout`; rx_term, cml_buffer, tail_mirror and decap through layout/rx_term.py, layout/cml_buffer.py,
layout/tail_mirror.py and layout/decap.py, which it calls). layout/genpadrx.py draws the hard macro, the six
cells placed with the kit's four bond pads, its six inductors and the supply straps (`make macro-layout`;
see Integration). A real-number
SystemVerilog model (model/) stands for the IP in system simulation (see "The real-number model").

## Pins

The genpadrx ports are listed in the architecture, Ports.

| pin | kind | function and conditions |
|---|---|---|
| PAD_P, PAD_N | analog input | Differential line input from the two pads. Each pad has its own ESD ladder. The DC common mode is 0.8 V, from the link partner; every powered bench drives the pads from 50 ohm sources at 0.8 V DC. |
| OUT_P, OUT_N | analog output | CML outputs with 560 ohm rppd loads to VDD. OUT_P rises when PAD_P rises. The benches load each output with 20 fF. |
| VCM | bias input | 0.8 V. It is the termination's centre tap, the source and n-well of the trim switches, and the trim drivers' supply. |
| IREF | bias input | 100 uA into the pin from a source at VDD. This is the tail mirror's reference (tail current = 15 IREF). |
| TRIM2, TRIM1, TRIM0 | static digital input | Termination trim code: CMOS levels from the VDD domain, active high, code 100 nominal. Each pin drives the gates of one sg13_hv inverter. |
| VDD | supply | 1.2 V (1.08 to 1.32 V). The ladders' PMOS diodes (their n-wells), the clamp and the buffer's loads sit on it. |
| VSS | ground | Ground for the ladders' NMOS diodes, the clamp, the buffer and the mirror. |

## Biasing and trimming

- **IREF:** 100 uA, sunk by the IP from a source at VDD. The prbs bench reads the buffer's tail
  current at 1423.9 uA (ss_0c) to 1509.1 uA (ff_105c), 1470.1 uA at tt (row tail_current, limit
  +-10 % of 15 IREF). Its tail node sits at 0.202 V (ss_0c) to 0.338 V (ff_105c), 0.261 V at tt. The
  sparam bench reads each input transistor at 711.5 uA (ss_0c) to 754.5 uA (ff_105c), 734.8 uA at tt
  (row pair_bias). With both inputs 50 mV low, at 0.75 V, the tail reads 1354.1 uA at ss_0c (-9.7 %
  of 15 IREF, its node at 0.163 V) to 1493.7 uA at ff_105c, 1440.3 uA at tt (row tail_current_vcm075,
  benches/tail_vcm.sp, `signoff sim`); 50 mV lower costs the mirror 69 uA at ss_0c.
- **VCM:** 0.8 V. This is the common mode that the link partner drives. If the two differ, a DC
  current flows through the termination: (V_cm,line - VCM) / 25 ohm for both legs together. In the
  HBM benches (unpowered) VCM sits on 2 pF of decoupling.
- **TRIM2..0:** the code sets the termination. Each side has a fixed leg of 17.0 mS in parallel
  with binary legs of 0.75, 1.5 and 3.0 mS (TRIM0, TRIM1, TRIM2). Each switch's on-resistance is
  folded into its leg. The design values below are per side, at tt, at DC (ip/rx_term.sp):

| code (TRIM2..0) | 000 | 001 | 010 | 011 | **100** | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| R a side (ohm), design, tt | 58.8 | 56.3 | 54.1 | 51.9 | **50.0** | 48.2 | 46.5 | 44.9 |
| change against code 100 | +17.6 % | +12.7 % | +8.1 % | +3.9 % | 0 | -3.6 % | -7.0 % | -10.1 % |

  The drawn cell, extracted, reads 50.01 ohm a side at DC and code 100 at tt, 54.81 ohm at ss_0c and
  45.44 ohm at ff_105c (row rterm_dc of `signoff run signoff/rx_term.toml`). The sparam bench
  simulates a second, extracted rx_term on its own (one side driven, the other held at 0.8 V) and prints
  Re Z at 8 GHz for three codes. These figures come from the signoff run, trim pins driven as the code
  says:

| corner | code 000 | code 100 | code 111 |
|---|---|---|---|
| tt | 54.6 ohm | 48.6 ohm | 44.8 ohm |
| ss_0c (wcs passives) | 58.7 | 53.0 | 49.3 |
| ss_105c (wcs) | 58.8 | 53.2 | 49.5 |
| ff_105c (bcs) | 50.5 | 44.4 | 40.6 |
| ss_105c_bcs | 50.3 | 45.2 | 42.0 |

  The rppd sheet varies by +-10 % (bcs 234, wcs 286 ohm/sq). Codes 000 to 111 span about -10 % to
  +18 % around code 100, so that spread can be trimmed out. On a wcs die, a higher code brings the
  termination back to 50 ohm; on a bcs die, a lower code does. The IP has no calibration of its own:
  the code is a static input. Every figure in this datasheet is at code 100.

## Results

Tags:

- **extracted:** the bench simulates the capacitance-only extraction of every drawn cell that it holds:
  esd_ladder_core, rail_clamp and decap with each group of identical parallel fingers merged into one device
  (m = count; layout/merge_fingers.py, `make merged`); cml_buffer and tail_mirror with each device's own
  fingers merged into one instance (m = count, never two devices: each pair device, each load and each
  mirror device draws the kit's dL and dW mismatch once, as one device; design review E5; the mirror since
  the clean-clone CI of tree f20768c, which moved no row's worst figure at three digits); rx_term as Magic
  extracts it. All six blocks
  are drawn, so every transistor bench carries this tag. This is how the specification binds the rows
  (the specification, The IP).
- **model:** the real-number model (model/genpadrx_rnm.sv), its parameters from the model bench's block
  runs on the extracted netlists (see "The real-number model").

Corners: tt (1.2 V, 27 C); ss_0c (1.08 V, 0 C, wcs passives); ss_105c (1.08 V, 105 C, wcs); ff_105c
(1.32 V, 105 C, bcs); and the project's cross corner ss_105c_bcs (1.08 V, 105 C, bcs), five in all, the
most that the specification allows (design review D2 dropped the second cross corner, which was the
worst for no binding row). A row runs at every corner unless its conditions say otherwise.
"Worst" is the worst value over the corners and the row's conditions. The run for every row is
`signoff run signoff/genpadrx.toml` in the clean-clone CI of tree e8baa4d (README, Results) unless a note names another:
the first run with the drawn macro's straps in the bus model (models/bus.sp). Against the run before it
(tree a3e402c, the floorplan's straps), only the HBM and CDM rows and the clamp gate's quiet rows moved.

### Rows of the specification (binding)

| row | what | limit | worst | where | tt | tag | bench, conditions |
|---|---|---|---|---|---|---|---|
| return_loss | differential return loss at the pads, least over 0.1 to 8 GHz (.sp) | >= 10 dB | 12.02 dB | ss_105c | 12.92 dB | extracted | sparam |
| eye_height | buffer output eye, PRBS7 at 10 Gb/s, 100 mV pp differential into the matched 100 ohm (200 mV pp open circuit from two 50 ohm sources), 25 ps edges | >= 150 mV | 191.4 mV | ss_105c_bcs | 240.8 mV | extracted | prbs (eye by benches/eye.py) |
| eye_width | the same pattern | >= 0.6 UI | 0.966 UI | ss_0c | 0.975 UI | extracted | prbs |
| hbm_vgs | peak \|Vgs\| of the buffer's input pair, 2 kV HBM (100 pF, 1.5 kohm), four zaps | <= 3.0 V | 1.259 V | ss_0c, zap 1 | 1.201 V (zap 1) | extracted, on the ESD junction model | hbm, zaps 1 to 4, unpowered |
| leakage | clamp, decoupling block, ladders and secondary, from the supply and the pads at 0.8 V | <= 2 uA | 0.321 uA | ff_105c | 0.14 uA | extracted | leak, at 1.32 V and 105 C at each corner's process and passives |
| ramp_current | peak clamp current in a 1 us supply ramp to 1.32 V | <= 1 mA | 0.0883 mA | ss_0c | 0.0718 mA | extracted | ramp (clamp alone), at 1.32 V |
| offset | input-referred offset, untrimmed, sigma of 30 fixed-seed samples | <= 5 mV | 2.87 mV | tt | 2.87 mV | extracted | offset (buffer and mirror alone; each buffer device's fingers one instance, `signoff sim`; 2.01 mV on Magic's one instance a finger), tt |
| power | supply power, IREF's branch included | <= 6 mW | 1.884 mW | tt | 1.884 mW | extracted | power, tt (the bench reads 1.64 to 2.12 mW over the five corners) |
| model_eye_error | eye height of the model against the transistors, same pattern | <= 15 % | 0.46 % | tt | 0.46 % | model | model (benches/model.py), tt |
| return_loss_12g (stretch) | as return_loss, 0.1 to 12 GHz | >= 10 dB | 4.272 dB, missed | ss_105c_bcs | 4.634 dB | extracted | sparam |

The stretch row return_loss_12g misses at every corner, 4.27 dB (ss_105c_bcs) to 4.75 dB (ss_0c): it was
given up for the ladder weighted to the pad (design review E1; it read 11.24 dB at worst when the ladder
was sized for 12 GHz with 35 % at the pad node).

The model bench's figures at tt (the same run; the bench runs at every corner, see "The real-number
model"):

| figure | what | limit | value (tt) | tag | bench |
|---|---|---|---|---|---|
| model.model_eye_mv | eye height of the real-number model on the prbs bench's PRBS7 | >= 150 mV (model_eye_height, every corner) | 241.87 mV | model | model, tt |
| model.tran_eye_mv | eye height of the transistors, run by the model bench on the same pattern (the prbs deck) | - | 240.76 mV | extracted | model, tt |
| model.eye_error_pct | the difference between the two, against the transistors | <= 15 % (model_eye_error, tt) | 0.46 % | model | model, tt |

The transistors' eye in the model bench equals the prbs bench's eye_height at tt (240.76 mV). The bench
also prints both eye widths: 0.981 UI (model), 0.975 UI (transistors).

### Rows of the project

| row | what | limit | worst | where | tt | tag | bench, conditions |
|---|---|---|---|---|---|---|---|
| eye_height_margin (stretch) | the prbs bench's eye height, held 20 % over the specification's 150 mV (design review D4) | >= 180 mV | 191.4 mV, met | ss_105c_bcs | 240.8 mV | extracted | prbs |
| hbm_vox | peak gate-to-any-terminal voltage, every sg13_lv device (pair, trim switches) | <= 3.0 V | 2.636 V | ss_105c_bcs, zap 4 | 2.550 V (zap 4) | extracted, on the ESD junction model | hbm, zaps 1 to 4 |
| hbm_vrev | peak reverse voltage, every ladder and clamp junction (hv BVDSS >= 5.3 V) | <= 5.0 V | 4.592 V | ss_105c_bcs, zap 4 | 4.265 V (zap 4) | extracted, on the ESD junction model | hbm, zaps 1 to 4 |
| hbm_vrail (stretch) | peak VDD - VSS across a block during a zap, late rise included | <= 2.5 V | 2.752 V, missed | ss_105c_bcs, zap 1 | 2.382 V (zap 1) | extracted | hbm |
| hbm_pwr_vox | powered zap (VDD 1.32 V through 2 nH and 0.1 ohm, from the operating point), +-2 kV into PAD_P: as hbm_vox | <= 3.0 V | 2.776 V | ss_0c, zap 1 | 2.771 V (zap 1) | extracted | zap_powered, zaps 1 and 2, all 10 runs |
| hbm_pwr_vrev | the same zap: as hbm_vrev | <= 5.0 V | 4.925 V | ss_0c, zap 1 | 4.889 V (zap 1) | extracted | zap_powered, all 10 runs |
| clamp_release | clamp current 5 us after a 10 ns power-up to 1.32 V | <= 2 uA | 0.216 uA | ff_105c | 0.000639 uA | extracted | release (clamp alone) |
| clamp_release_overshoot | the same with an overshoot to 1.45 V that settles to 1.32 V over 100 ns | <= 2 uA | 0.216 uA | ff_105c | 0.000642 uA | extracted | release_os (clamp alone) |
| clamp_release_max (stretch) | highest supply from which a 10 ns power-up still lets go (within 21 mV) | >= 1.6 V | 1.641 V, met | ff_105c | 1.894 V | extracted | release_search (clamp alone) |
| clamp_loop_rings | excursions of the clamp-regulated rail beyond +-10 mV after a current step, the decoupling block on the rail | <= 2 | 2 | 1 nF across the rail at tt, ss_0c, ss_105c, ff_105c, ss_105c_bcs | 1 (10 pF), 2 (1 nF) | extracted | clamp_loop (clamp and decoupling block), 10 pF and 1 nF more |
| pair_bias | each input transistor's drain current, pads at 0.8 V | 600 to 900 uA | 711.5 uA | ss_0c | 734.8 uA | extracted | sparam |
| tail_current | the buffer's tail current, inputs at the common mode (15 IREF +-10 %) | 1350 to 1650 uA | 1423.9 uA | ss_0c | 1470.1 uA | extracted | prbs |
| tail_current_vcm075 | the same, both inputs at 0.75 V, 50 mV below VCM (design review E4) | 1350 to 1650 uA | 1354.1 uA | ss_0c | 1440.3 uA | extracted | tail_vcm (buffer and mirror alone, one operating point; `signoff sim`, one corner a call) |
| clamp_quiet_sparam | clamp gate at the sparam bench's operating point | <= 50 mV | 0.191 mV | ff_105c | 0.186 mV | extracted | sparam |
| clamp_quiet_prbs | clamp gate's peak during the PRBS7 run | <= 50 mV | 0.193 mV | ff_105c | 0.188 mV | extracted | prbs |
| clamp_quiet_power | clamp gate's peak in the power bench's window | <= 50 mV | 0.191 mV | ff_105c | 0.186 mV | extracted | power |
| clamp_quiet_leak | clamp gate's peak in the leak bench | <= 50 mV | 0.000134 mV | ff_105c | 5.1e-05 mV | extracted | leak, 1.32 V, 105 C |
| buffer_gain | buffer's low-frequency differential gain, 20 fF a side | >= 6.02 dB | 8.162 dB | ss_105c_bcs | 10.35 dB | extracted | buffer (buffer and mirror alone) |
| buffer_bandwidth | buffer's -3 dB bandwidth, 20 fF a side | >= 5 GHz | 6.373 GHz | ss_0c | 6.908 GHz | extracted | buffer |
| model_eye_height | eye height of the real-number model on the prbs bench's PRBS7, parameters from the corner's block runs | >= 150 mV | 191.7 mV | ss_105c_bcs | 241.9 mV | model | model, every corner |
| noise_out_rms | differential output noise at OUT_P - OUT_N, rms over 20 MHz to 20 GHz (.noise), from one 100 ohm differential source; at most 2.0 mV, which closes an eye by 28 mV at a Gaussian BER of 1e-12 (2 x 7.03 sigma), the margin between eye_height_margin's 180 mV and eye_height's 150 mV (design review E3) | <= 2.0 mV | 0.814 mV | ss_105c | 0.769 mV | extracted | noise (see "Noise, beside the eye") |
| clamp_quiet_noise | clamp gate at the noise bench's operating point | <= 50 mV | 0.191 mV | ff_105c | 0.186 mV | extracted | noise |

| hbm_pin_vox | 2 kV HBM into PAD_N (zaps 5 to 8) and pad to pad (9 to 12): as hbm_vox | <= 3.0 V | 2.658 V | ss_105c_bcs, zap 9 | 2.551 V (zap 9) | extracted, on the ESD junction model | hbm, zaps 5 to 12 |
| hbm_pin_vrev | the same zaps: as hbm_vrev | <= 5.0 V | 4.613 V | ss_105c_bcs, zap 8 | 4.286 V (zap 8) | extracted, on the ESD junction model | hbm, zaps 5 to 12 |
| hbm_rating (stretch) | the highest HBM level (125 V steps) at which all twelve zaps keep hbm_vox's and hbm_vrev's limits | >= 4 kV | 2.375 kV, missed | ss_105c and ss_105c_bcs | 2.75 kV | extracted, on the ESD junction model | hbm_rating (hbm.sp, rate = 1) |
| hbm_degraded_vox (stretch) | the twelve zaps with every ladder junction at half its modelled current: as hbm_vox | <= 3.0 V | 3.323 V, missed | ss_105c_bcs, zap 4 | 3.131 V (zap 4) | extracted | hbm_degraded (esd_k = 0.5) |
| hbm_degraded_vrev (stretch) | the same: as hbm_vrev | <= 5.0 V | 5.433 V, missed | ss_105c_bcs, zap 8 | 5.092 V (zap 8) | extracted | hbm_degraded (esd_k = 0.5) |
| cdm_vox | field-induced CDM at TC 250 through either pad, both polarities: as hbm_vox | <= 3.0 V | 2.418 V | ss_0c, -250 V, PAD_N | 2.400 V (-250 V, PAD_N) | extracted | cdm |
| cdm_vrev | the same: as hbm_vrev | <= 5.0 V | 4.933 V | ss_0c, -250 V, PAD_P | 4.907 V (-250 V, PAD_P) | extracted | cdm |
| cdm500_vox (stretch) | as cdm_vox at TC 500 | <= 3.0 V | 3.353 V, missed | ss_0c, +500 V, PAD_N | 3.268 V (+500 V, PAD_N) | extracted | cdm |
| cdm_rating (stretch) | the highest peak pin current (TC bisected in 15.625 V steps) at which all four CDM discharges keep vox at most 3.0 V and vrev at most 5.0 V (design review E2) | >= 6.4 A | 3.218 A, missed | ss_0c (TC 250 V at every corner) | 3.218 A | extracted | cdm_rating (cdm.sp, rate = 1) |
| cdm500_vrev (stretch) | as cdm_vrev at TC 500 | <= 5.0 V | 8.539 V, missed | ss_105c_bcs, -500 V, PAD_P | 8.466 V (-500 V, PAD_P) | extracted | cdm |
| poweroff_vdd (stretch) | where the unpowered VDD settles under the pattern | <= 0.43 V | 0.713 V, missed | ff_105c, 1 Mohm | 0.581 V (1 Mohm) | extracted | poweroff |
| poweroff_ipad | mean current from the partner's two pads into the unpowered chip (binding since design review E3) | <= 1 mA | 0.496 mA | ff_105c, 1 kohm | 0.405 mA (1 kohm) | extracted | poweroff |
The powered zap completed all 10 of its runs (five corners, zaps 1 and 2) in this run; its reverse
stress, 4.93 V at ss_0c, and cdm_vrev, 4.93 V at ss_0c, are the binding rows with the least margin (the
decoupling block and the bench's 2 nH package ring at about 200 MHz: see "Field-induced CDM"; the drawn
macro's straps: Integration).

Planted faults (report.json, check faults, this run): clamp_rc_long (the clamp's RC resistor ten times
too long) was caught by ramp_current, 665.5 mA at ff_105c against 1 mA; every corner read outside the
limit (379.5 to 665.5 mA). buffer_loads_halved (the buffer's loads halved) was caught by
model_eye_height, 125.7 mV at ss_105c_bcs against 150 mV; two of the five corners read below the limit
(125.7 to 183.3 mV). The layout fault clamp_gate_via belongs to the rail_clamp configuration (see
"Layout checks").

The run's verdict is **SIGNOFF PASS**: lock (2 of 2 items), spec (33 of 33) and faults (2 of 2) passed; logic, liberty, arcs, reference, rebuilt and goals do not apply. Every row of the specification and every binding row of the project is
met; faults 2 of 2 caught. The stretch rows gate nothing; signoff reports each as a note. Met:
clamp_release_max, eye_height_margin. Missed, each on the pending list with its best figure:
return_loss_12g (given up for CDM), hbm_vrail, hbm_rating, hbm_degraded_vox, hbm_degraded_vrev,
cdm500_vox and cdm500_vrev, cdm_rating, poweroff_vdd. Also open: hbm_junction_model (see "What the HBM
figures rest on") and lu_b_halo, a limit of the kit's LU.b as signoff runs it, which the row lu_distance
of each drawn cell covers (see "Layout checks"); and wide_space_merged, a limit of the kit's wide-line
spacing rules as signoff runs them, which the row tm2_wide_run of the macro covers for TopMetal2 (see
"Integration: the hard macro").

### By corner (signoff run; every column extracted)

| corner | RL to 8 GHz | RL to 12 GHz | IL at 8 GHz | eye height | eye width | power | buffer gain | buffer f-3dB |
|---|---|---|---|---|---|---|---|---|
| tt | 12.92 dB | 4.63 dB | -1.90 dB | 240.76 mV | 0.9752 UI | 1.88 mW | 10.35 dB | 6.91 GHz |
| ss_0c | 12.19 | 4.75 | -1.61 | 258.26 | 0.9662 | 1.64 | 11.12 | 6.37 |
| ss_105c | 12.02 | 4.66 | -1.62 | 213.64 | 0.9683 | 1.66 | 9.33 | 6.48 |
| ff_105c | 13.49 | 4.47 | -2.24 | 200.64 | 0.9825 | 2.12 | 8.67 | 7.57 |
| ss_105c_bcs | 12.70 | 4.27 | -2.21 | 191.39 | 0.9822 | 1.65 | 8.16 | 7.51 |

The eye height column is judged twice: by eye_height (150 mV) and by the stretch row eye_height_margin
(180 mV). Its least, 191.39 mV at ss_105c_bcs, leaves 11.4 mV over the stretch. At the two bcs
corners (ff_105c, ss_105c_bcs) the return loss to 12 GHz is the least, while to 8 GHz it is among the best; the
termination there reads 44.4 and 45.2 ohm at 8 GHz (see "Biasing and trimming").

### Noise, beside the eye (noise bench; `signoff sim signoff/genpadrx.toml noise --corner tt,ss_0c,ss_105c,ff_105c,ss_105c_bcs -j 2`, all six blocks extracted)

The noise bench (benches/noise.sp) drives the pads from one differential source VIN behind 2 x 50 ohm
at the 0.8 V common mode, and runs ngspice's .noise from VIN to OUT_P - OUT_N on the Sparse solver
(the deck selects it; KLU, the sign-off's solver, refuses .noise; each run's log shows "Using SPARSE
1.3"). Input-referred figures are referred to VIN, the open-circuit differential source voltage. The
band is 20 MHz to 20 GHz (the deck's header gives its reasons); the rms figures are integrated from
the spectra. The eye column is the prbs bench's eye height from the signoff run above; "eye / 2
sigma" is the Gaussian Q at which the output noise alone would close it.

| corner | eye height | output noise rms | eye / 2 sigma | input-referred rms | at 1 GHz | at 5 GHz | own at 5 GHz | NF at 5 GHz |
|---|---|---|---|---|---|---|---|---|
| tt | 240.76 mV | 0.769 mV | 157 | 1984 uV | 6.12 nV/rtHz | 6.56 nV/rtHz | 6.44 nV/rtHz | 14.3 dB |
| ss_0c | 258.26 | 0.767 | 168 | 1837 | 5.55 | 6.01 | 5.89 | 13.5 |
| ss_105c | 213.64 | 0.814 | 131 | 2443 | 7.06 | 7.79 | 7.65 | 15.7 |
| ff_105c | 200.64 | 0.787 | 127 | 2465 | 7.60 | 8.14 | 8.01 | 16.1 |
| ss_105c_bcs | 191.39 | 0.759 | 126 | 2574 | 7.65 | 8.23 | 8.10 | 16.2 |

These are the figures of `signoff run signoff/genpadrx.toml` in the clean-clone CI of tree a3e402c; the bench's run named in the heading gave them before
the ladder was weighted to the pad, within 0.01 mV for the output rms (the input-referred rms then read
1209 to 1640 uV: the line's loss above 5 GHz, where the input-referred density rises, grew with the
weighting).

- Output noise rms (noise.onoise_rms_mv, row noise_out_rms): 0.759 to 0.814 mV, against the row's
  2.0 mV (design review E3). With the Gaussian Q of 7.03 at a BER of 1e-12, random noise takes 2 x 7.03 x 0.814
  = 11.4 mV from the eye at its worst; the eye's closure is inter-symbol interference, not noise.
- Input-referred rms (noise.inoise_rms_uv): the input-referred density integrated over the whole band.
  Above 5 GHz the gain falls and the input-referred density rises, so this is larger than the output
  rms over the low-frequency gain (1.57 from VIN to the outputs at tt: 0.49 mV).
- Own density (noise.inoise_own_5g_nv): the input-referred density at 5 GHz with the source resistors'
  4kT x 100 ohm taken out, at the corner's temperature (1.29 nV/rtHz at tt). Noise figure
  (noise.nf_5g_db): against the 100 ohm differential source at 290 K, F = 1 + own^2 / (4k 290 K 100 ohm).
- Where it comes from (tt, ngspice's per-device output, share of the output noise power at 1 GHz /
  5 GHz): the buffer's pair 46 / 49 %; the secondary stage's Rs (about 76 ohm of rppd in series with
  each gate) 30 / 28 %; the buffer's 560 ohm loads 14 / 15 %; the termination's legs 5 / 4 %; the two
  50 ohm source resistors 4 / 4 %; the line segments' loss, the trim switches, the ladder's diodes and
  the buses 1 % together. The rppd resistors make thermal noise at 4kT/R (char/rppd_noise.sp; see
  the characterisation record, rppd noise).
- A 160-point-a-decade run at tt (`--at npd=160`) moves the output rms by 0.02 % (0.76752 mV) and the
  input-referred rms by 0.05 % (1303.1 uV); the densities are read at fixed points.

### The Touchstone view (`make touchstone`; generated, never committed)

`make touchstone` writes build/touchstone/genpadrx_CORNER.s4p, the extracted front end's 4-port
S-parameters over 0.1 to 20 GHz (Touchstone v1, `# HZ S RI R 50`, four lines a frequency; 94 points:
the sparam bench's grid of 40 a decade from 0.1 GHz to 19.95 GHz, and 20 GHz). Ports: 1 PAD_P, 2 PAD_N
(at the 0.8 V common mode, as the sparam bench has them), 3 OUT_P, 4 OUT_N (each through a DC block,
so that the outputs keep their operating point), all 50 ohm. The network holds the powered IP as the
other powered benches have it: VDD at the corner's supply, VCM 0.8 V, IREF 100 uA, trim code 100, the
40 fF pad fixtures and the 20 fF on each output. It runs the sparam bench at all five corners, picks
the corner with the least rl_min_db, and writes the file at tt and at that corner (benches/touchstone.sp
through `signoff sim`, then benches/touchstone.py). To reproduce the sparam bench's two-port, leave
ports 3 and 4 open (the 20 fF is already inside); tests/test_touchstone.py does so, converts to mixed
mode with scikit-rf and checks Sdd11's least return loss over 0.1 to 8 GHz against the sparam bench's
rl_min_db within 0.2 dB:

| corner | sparam bench rl_min_db | from the .s4p (ports 3, 4 open) | difference | ports 3, 4 into 50 ohm |
|---|---|---|---|---|
| tt | 12.9224 dB | 12.9224 dB | -0.00000 dB | 13.13 dB |
| ss_105c (the worst) | 12.0168 dB | 12.0168 dB | -0.00000 dB | 12.17 dB |

(`make test` in the clean-clone CI of tree a3e402c; the last column read from its .s4p with scikit-rf.)
The differences are the rounding of the bench's printed figure. The view's time, 85 CPU s, was measured
with the ladder sized for 12 GHz (82 user, 3 sys; the layouts and the merged extraction not counted).

### Other figures (not judged by a row; same run)

- **Insertion loss at 8 GHz** (sparam.il_8g_db, extracted): -1.90 dB at tt; -1.61 dB (ss_0c) to
  -2.24 dB (ff_105c) over the corners (-1.43 to -2.06 dB with the ladder sized for 12 GHz at 35 % on
  the pad node). It is
  20 log10 of |V(RX_P) - V(RX_N)| against the 1 V that a matched lossless line end would see. The
  drive is the prbs bench's, two 50 ohm sources in antiphase with 2 V open-circuit differential. The
  figure includes the termination's own mismatch at code 100 (44.4 ohm at 8 GHz at ff_105c).
- **Buffer input capacitance at 8 GHz** (buffer bench, the drawn buffer and mirror alone, extracted):
  with INN held, Miller included, 79.4 fF at tt, 75.4 fF (ss_105c) to 80.5 fF (ss_0c) over the
  corners (buffer.cin_ff). With the inputs driven in antiphase, the pad's own case, it is 77.8 fF
  (ss_105c) to 83.6 fF (tt) (buffer.cin_diff_ff). The ladder's last node absorbs it behind Rs.
- **GATE's n-well** (design review D5; prbs and sparam at every corner, `signoff sim` of the same
  benches on the same netlists with XNWG taken out, run in the work on D5, against that work's signoff run, with the ladder then sized for 12 GHz): the well
  costs the eye 2.9 to 5.6 mV (189.39 against 192.30 mV at ss_105c_bcs, 239.87 against 244.32 mV at
  tt, 258.36 against 263.96 mV at ss_0c) and the return loss to 12 GHz 0.33 dB at its worst corner
  (11.24 against 11.57 dB, ff_105c); the worst to 8 GHz, 13.47 dB at ss_105c, is the same with and
  without it.
- **Clamp in a zap** (hbm, zap 1, where the clamp carries the current): the clamp gate stays
  above half its peak for 334 ns (ff_105c) to 446 ns (ss_0c), 405 ns at tt (hbm.ton_ns). In the tail of the
  discharge the hold regulates the rail at 2.09 V (ff_105c) to 2.41 V (ss_105c_bcs), 2.23 V at tt
  (hbm.vrail_late_v, zap 1).
- **Clamp at a fast power-up** (release bench, clamp alone, extracted): a 10 ns ramp to 1.32 V fires
  the clamp, which draws 422 mA (ss_105c_bcs) to 695 mA (ff_105c) at its peak from the bench's stiff
  supply (645 mA at tt). With the 1.45 V overshoot it draws 560 to 885 mA. The clamp then lets go (the release rows
  above). A 1 us ramp draws at most 0.089 mA (ramp_current).
- **Rail in the powered zap** (zap_powered.vrail_peak_v, zap 1, extracted; tree e8baa4d, the drawn
  macro's straps): with VDD on at 1.32 V through 2 nH, VDD - VSS peaks at 3.12 V (ff_105c, the least) to
  3.21 V (ss_105c_bcs), and settles to
  1.35 to 1.37 V once the clamp lets go. The decoupling block and the 2 nH ring at about 200 MHz, and the
  first overshoot, 1.8 ns into the zap, sets the row hbm_pwr_vrev (4.93 V at ss_0c; with the
  floorplan's straps, 4.95 V, and 4.42 V with the block taken out of a copy, the same zap). No row judges it (hbm_vrail holds the unpowered zaps); the
  devices across the rails are sg13_hv, and hbm_pwr_vox holds the thin oxide in that zap.

## Plots

![return loss at every corner](rl_corners.png)

*Differential return loss, -|Sdd11|, 0.1 to 12 GHz, one curve per corner, trim code 100. The dashed
line is the 10 dB limit; the dotted lines mark 8 GHz (the binding band) and 12 GHz (the stretch). Each
curve falls with frequency, with a shoulder near 5 to 6 GHz, and is least in the band at 8 GHz: the
legend's figures, 12.0 dB (ss_105c) to 13.5 dB (ff_105c), those of the table "By corner". Every corner
crosses 10 dB between 8 and 12 GHz and reads 4.27 (ss_105c_bcs) to 4.75 dB (ss_0c) at 12 GHz (the
stretch row). Source: the sparam bench of a signoff run with all six blocks extracted, drawn by
doc/plots.py from build/signoff/genpadrx/spec/sparam/CORNER/sparam_rl.txt for commit 566ea78 (the drawn
macro's straps in the bus model; the run's tree is not recorded); its legend's figures equal, to their one
decimal, those of the run that Results names. doc/rl_tt.png, the tt curve alone, is kept for the README.*

![eye at the worst corner](eye_worst.png)

*Buffer output, OUT_P - OUT_N, for the last of three PRBS7 periods at 10 Gb/s, 100 mV pp at the pads
(200 mV pp open circuit from two 50 ohm sources), folded at two UI. The corner is ss_105c_bcs, where
the prbs bench's eye height is least (191.4 mV, 0.982 UI, in the title; the table "By corner"
reads 191.39 mV, 0.9822 UI). The script picks the corner as the least eye_height in spec/values.csv.
Source: the prbs bench of the same signoff run as the return-loss plot, all six blocks extracted.
doc/eye_tt.png shows the same at tt.*

![model against transistors at tt](model_eye_tt.png)

*OUT_P - OUT_N of the transistors (blue) and of the real-number model (orange) on the same PRBS7, 10
Gb/s, 100 mV pp at the pads (200 mV pp open circuit), folded at two UI, with each eye height by
benches/eye.py in the legend: 241.9 mV model, 240.8 mV transistors, 0.46 % (the row model_eye_error).
Source: the model bench at tt of the same signoff run as the return-loss plot, all six blocks
extracted, drawn by doc/plots.py from build/signoff/genpadrx/spec/model/tt/.*

![one HBM zap](hbm_zap.png)

*Zap 1 (+2 kV into PAD_P, VSS grounded, the IP unpowered) at tt. The curves are PAD_P; the buffer's
P gate to its bulk (the hbm_vox term); the pair's Vgs (hbm_vgs); the P ladder core's local rail VDD -
VSS; and the clamp gate. The time axis is logarithmic, from 10 ps to the 1 us end of the run. Read off
the plot: the pair's Vgs peaks at about 1.2 V near 0.6 ns, the rail at about 2.4 V and the pad at
about 4.3 V near 2 ns, and the rail rises again near 500 ns as the clamp gate comes down. The rows
at tt, zap 1 (Results, on the run that Results names): hbm_vgs 1.201 V (both input transistors),
hbm_vrail 2.382 V (every block's rail). Source: `signoff sim signoff/genpadrx.toml hbm
--corner tt --at zap=1 --out build/plots_hbm`, all six blocks extracted, from the wrdata line of
benches/hbm.sp, drawn for commit 566ea78.*

![esd_ladder_core layout](layout_esd_ladder_core.png)

*esd_ladder_core, one leg, 65.2 x 70.8 um. From the left: T1 (pad side) to T4, then the secondary
dual diode; the two diode strings and Rs are on the right. PMOS diodes are in the n-well above and
NMOS diodes below. The VDD and VSS rails are the TopMetal2 bars at the top and bottom edges. Drawn
by `make layout` (layout/draw.py) into build/layout/esd_ladder_core.gds, whose shapes doc/plots.py finds
equal, layer by layer, to those that the signoff run extracted; rendered by KLayout with the kit's layer
properties. The legend above each layout plot names the layers shown (devices, resistor bodies, wells and
metals; markers, text and vias are left out).*

![rail_clamp layout](layout_rail_clamp.png)

*rail_clamp, 222.0 x 131.0 um. The 10 mm hv NMOS is a 5 x 4 array of 50-finger PCells with substrate
tie rows between the rows. The trigger and driver devices are above the array. The MIMs (the RC's, the
kick's two and the edge trigger's) are over the devices. The VDD and VSS straps run along the long
sides. Drawn, checked against the signoff run's extraction and rendered as above.*

![rx_term layout](layout_rx_term.png)

*rx_term, both sides, 45.5 x 36.1 um. The two sides are one drawn half and its mirror image about the
VCM spine down the middle (a Metal2 strap over an n+ tie in the switches' n-well). In each half, rows
from the bottom: the trim legs from TRIM2's up to TRIM0's, each its sg13_lv PMOS switch next to the
spine (fingers along x, fewer for the lighter bits) and then its rppd outwards; the fixed leg, a short
wide rppd, at the top, its inner head joined to the spine by a Metal2 plate. The resistors' outer heads
sit on the pad straps (INP left, INN right, Metal2) up the outer edges. Below the rows, in the same
n-well, the three hv inverters that drive the switch gates, one a bit, each output on a Metal4 riser up
the spine to its bit's Metal3 gate line across both sides. A p+ tie ring on VSS around the cell. Drawn
by layout/rx_term.py (through layout/draw.py), checked and rendered as above.*

![cml_buffer layout](layout_cml_buffer.png)

*cml_buffer, 23.3 x 13.1 um. From the left: the TAIL bar (Metal2, the port), a dummy unit, the pair as
four two-finger units A B B A (a common centroid a side; INP's gate line above the row, INN's below),
a dummy unit, then the two 560 ohm rppd loads side by side, OUTN's above and OUTP's below the fingers'
middle. The two output lines (Metal3) run over the fingers, equal in length, straight into their loads;
the loads' outer heads join on a Metal2 VDD strap at the right. A p+ tie ring on VSS around the cell.
Drawn by layout/cml_buffer.py, checked and rendered as above.*

![tail_mirror layout](layout_tail_mirror.png)

*tail_mirror, 89.1 x 44.4 um. Four rows of one hv NMOS diffusion each, 36 fingers a row: two dummy
fingers at each end, the reference's two fingers at the row's centre and the output fingers either side
(14 and 16, alternating from row to row), so that the reference's centroid falls on the outputs'. The
rows go in mirrored pairs about a shared gate channel, with a p+ tie strip between the pairs and a p+
ring around. TAIL is on Metal3 straps over the two halves and a Metal3 bar at the foot; NREF runs on
its own Metal3 line up the centre to the 5 kohm level-shift rppd above the array. Drawn by
layout/tail_mirror.py, checked and rendered as above.*

![decap layout](layout_decap.png)

*decap, 304.1 x 315.8 um. 5 x 20 tiles: in each, one row of 32 hv NMOS fingers of 10 x 1.5 um (gate on
VDD, the NMOS in inversion) over a p+ tie strip on VSS, the gates' poly bar under a VDD strip above, and
one MIM over the tile. The MIMs' bottom plates are one Metal5 VSS plane, their top plates one TopMetal1
VDD sheet; the VSS strap at the bottom and the VDD strap at the top run to TopMetal2, where the ports
are. Drawn by layout/decap.py, checked in its own configuration and rendered as above.*

## Area

| part | size | area | basis |
|---|---|---|---|
| esd_ladder_core (one a leg, two in all) | 65.2 x 70.5 um | 4,600 um2 each, 9,200 um2 for two | GDS bounding box (build/layout/esd_ladder_core.gds, `make layout`) |
| rail_clamp (one) | 222.0 x 131.0 um | 29,082 um2 | GDS bounding box (build/layout/rail_clamp.gds); signoff's figure 29,082 um2 |
| rx_term (one, both sides) | 45.5 x 36.1 um | 1,642 um2 | GDS bounding box (build/layout/rx_term.gds); signoff's figure 1,642.4 um2 |
| cml_buffer (one) | 23.3 x 13.1 um | 305 um2 | GDS bounding box (build/layout/cml_buffer.gds); signoff's figure 305.43 um2 |
| tail_mirror (one) | 89.1 x 44.4 um | 3,957 um2 | GDS bounding box (build/layout/tail_mirror.gds); signoff's figure 3,956.9 um2 |
| decap (one) | 304.1 x 315.8 um | 96,035 um2 | GDS bounding box (build/layout/decap.gds); signoff's figure 96,035 um2 (signoff run signoff/decap.toml) |
| line segments, six inductors (three a leg) | see below | 137,813 um2 | the kit's inductor2 PCell at the geometry of `make inductors` (layout/inductors.py, models/inductors.sp), drawn in the macro; IND boxes, keep-out included |
| the parts together | | 278,034 um2 | the sum, without the pads, the straps and the space between the parts |
| **the hard macro genpadrx** | **844.5 x 703.8 um** | **594,345 um2 (0.594 mm2)** | GDS bounding box (build/layout/genpadrx.gds, `make macro-layout`); signoff's figure 5.9435e+05 um2 (signoff run signoff/genpadrx_macro.toml); the parts, the four pads, the straps and the inductors' feeds |

The six drawn cells take 140,221 um2 together, of which the decoupling block 96,035 um2; the inductors
make up about half (50 %) of the parts. Their figures come from `make inductors` (layout/inductors.py,
KLAYOUT_PATH set to the kit's klayout folder), which reads L1 to L3 from models/ladder_values.sp and
writes the geometry it chooses as .params to models/inductors.sp, which the macro's drawing, its netlist
and the inductors' model read. Each inductor is the kit's inductor2 PCell (SG13_dev
library in KLayout, TopMetal2 spiral with a TopMetal1 underpass) at the PCell's spacing, s = 2.1 um. The
script places each candidate geometry in a layout in memory and reads its footprint there: the PCell's
IND box, which includes a 30 um keep-out (no fill, no devices) around the spiral. Inductance comes from
the modified Wheeler expression for an octagonal spiral (Mohan et al., "Simple Accurate Expressions for
Planar Spiral Inductances", IEEE JSSC, 1999): L = 2.25 mu0 n^2 d_avg / (1 + 3.55 rho). Here d_avg and
rho come from the placed spiral's outer size and its inner diameter. For the PCell's default geometry
(w 2 um, d 15.48 um, one turn) the expression gives 35.1 pH, against the PCell's own estimate of
33.3 pH. The PCell gives no estimate for any other geometry: its lEstim keeps the default's figure.

The script searches widths of 2, 3, 4, 5, 6, 8 and 10 um, one to four turns, and inner diameters from
10 to 150 um in 1 um steps. It keeps each geometry whose Wheeler L is within 2 % of the needed L and
whose DC resistance leaves omega L / R_dc >= 20 at 8 GHz. That is twice the model's Q, as room for the
skin, proximity and substrate losses that it does not compute. R_dc is the kit's typical TopMetal2 and
TopMetal1 sheet resistance over the placed metal, the PCell's two 30 um leads included (0.648 ohm at the
default geometry, against the PCell's own 0.578 ohm). Of the geometries kept, it takes the one with the
least footprint. The PCell's least inner diameter grows with width and turns, which leaves one or two
turns for these inductances: two for L1, one wide turn for L2 and L3. Without the resistance screen
every segment would take 2 um lines, in boxes of 99 to 131 um, at omega L / R_dc of 5.5 to 8.9: below
the model's Q = 10 already at DC.

| segment | L needed | PCell parameters | L (expression) | R_dc; omega L / R_dc at 8 GHz | spiral (TopMetal2) | footprint |
|---|---|---|---|---|---|---|
| L1 | 679 pH | w 5 um, d 76 um, 2 turns | 670 pH | 1.66 ohm; 20.3 | 100.2 x 100.2 um | 160.2 x 160.2 um = 25,677 um2 |
| L2 | 150 pH | w 10 um, d 67 um, 1 turn | 149 pH | 0.35 ohm; 21.6 | 87.0 x 87.0 um | 147.0 x 147.0 um = 21,615 um2 |
| L3 | 151 pH | w 10 um, d 67 um, 1 turn | 149 pH | 0.35 ohm; 21.6 | 87.0 x 87.0 um | 147.0 x 147.0 um = 21,615 um2 |

One leg: 68,907 um2; two legs (six inductors): 137,813 um2 (`make inductors`). The ladder sized for
12 GHz with 35 % at the pad node (L1 555, L2 167, L3 223 pH) took 150,257 um2.

The macro draws these geometries. Their inductance and loss stay on paper: the macro's netlist models
each (models/inductor2.sp) as the Wheeler L with Q = 10 at 8 GHz and its spiral's capacitance to the
substrate from Magic's own TopMetal2 figures (46 fF for L1, 24 fF for L2 and L3, half at each lead). Their
real Q (the screen above bounds only its DC part), self-resonance and coupling to each other and to the
cores were not simulated (no EM run).

## The lumped artificial line

A single ESD device big enough for 2 kV is a large shunt capacitance at the pad. On one leg the sizing
tool takes 769 fF over the four ladder nodes: the diodes' 480 fF, the pad's 40 fF fixture, the links to
the core's taps, and the taps' wiring from the core's extraction (289 fF besides the diodes in the
tool's input; the core as drawn at the written widths extracts to 175, 33, 37 and 43 fF a node,
Characterisation: one-device decks, "The drawn core's wiring on the ladder nodes"). The receiver's load
(termination, secondary stage and buffer gate) comes on top of that. At 8 GHz, 769 fF is a 26 ohm
reactance. Lumped at one node in front of the 50 ohm load, it reflects most of an incoming wave.

Splitting the capacitance into four nodes, with a series inductor between each pair, turns it into a
short artificial transmission line. Each L-C section looks like a piece of line of impedance about
sqrt(L/C). Below the sections' cut-off the ladder passes the signal with a near-real 50 ohm input
impedance, so the capacitance is hidden rather than removed. The more sections share one total
capacitance, the higher the cut-off. This is the distributed protection of Ito, Banerjee and Dutton,
"Analysis and Design of Distributed ESD Protection Circuits for High-Speed Mixed-Signal and RF ICs"
(IEEE Trans. Electron Devices, 2002), Section II. The sizing tool (genpadrx/sizing.py) sets the
sections by that paper's method (Section VI), with a lumped L for each line segment, and then moves the
split and L1 to L3 together for the least worst |S11| over the band. Its load is the receiver's
simulated Y(f) at trim code 100 (models/rx_load.csv, from char/rx_load.sp at tt).

The ladder is weighted to the pad (design review E1): the tool's --rl-min finds, by bisection over the
pad node's share, the largest share whose ladder still holds a given least return loss, and the target
(10.4 dB in the tool's model) was set on the drawn core so that the signoff run keeps 11.5 dB or more at
its worst corner (Design failures, section "CDM by design"). A charged-device discharge reaches the pad
node's section within 100 ps, before the segments let current past, so that section's on-resistance
sets the pad's drop; a decreasing-size ladder puts its largest device there.

The tool's figures (`.venv/bin/python -m genpadrx.sizing` with the Makefile's SIZING_ARGS, without
--write: the band 0.1 to 8 GHz, --rl-min 10.4), one leg:

| node | C_node (fF) | of which diodes (fF) | diode widths, NMOS / PMOS (um) | L to the next node (pH) | image impedance (ohm), as printed |
|---|---|---|---|---|---|
| 1 (pad) | 502.5 | 332.5 | 390 / 557 | 679.3 | 94.3 |
| 2 | 76.4 | 38.4 | 45 / 64 | 150.0 | 40.7 |
| 3 | 90.7 | 49.7 | 58 / 83 | 150.8 | 38.9 |
| 4 (RX) | 99.4 | 59.4 | 70 / 99 | - | - |

The widths are those that `make size` writes into models/ladder_values.sp (0.386 fF/um NMOS and
0.327 fF/um PMOS edge, NMOS edge 0.7 of the PMOS): 69.3 % of the diode capacitance at the pad node,
each other node at the least share that the tool allows (8 %, --tk-min) or near it.

- **Predicted return loss:** the tool's model reads 10.59 dB at 8 GHz, the least over the band (12.47 dB
  at 4 GHz, 20.5 dB at 1 GHz). The signoff run, all six blocks extracted, reads 12.92 dB at tt and
  12.02 dB at worst (ss_105c): the drawn ladder reads 1.4 to 2.0 dB above the tool's model (its model
  holds the pad node's whole capacitance as one lump; Design failures, section "CDM by design").
- **Same capacitance, lumped:** the same 769 fF at one node in front of the same load
  (`--cnodes 769f`, same load) gives 2.90 dB at 8 GHz (SWR 6.0) and 11.1 dB already at 2 GHz.
- **What the weighting costs:** the band to 12 GHz. The stretch row return_loss_12g reads 4.27 dB at
  worst (ss_105c_bcs), where the ladder sized for 12 GHz with 35 % at the pad node held 11.24 dB. To
  8 GHz the worst went from 13.47 to 12.02 dB. Insertion loss at 8 GHz is -1.61 to -2.24 dB (see "Other
  figures").
- **What it buys:** the pad section's on-resistance halved (330 ohm um over 390 um of NMOS edge, 480 ohm
  um over 557 um of PMOS edge, against 197 and 281 um): in a CDM discharge at TC 250 the reverse stress
  fell from 8.72 to 6.90 V at tt on the ladder alone (CDM attempt 4), and with the decoupling block to
  4.72 V (see "Field-induced CDM").

## The differential protection

The hbm bench (benches/hbm.sp) zaps with 100 pF charged to +-2 kV through 1.5 kohm, with a 2 ns rise
and a 150 ns decay (1.33 A peak). The IP is unpowered. Its twelve zaps are the combinations that the
HBM standard (ANSI/ESDA/JEDEC JS-001) asks of a chip's non-supply pins: each pad against each supply
pin, and against the other pad, both polarities. The grounded pin sits on 1 mohm, every other pin floats:
the rails on 1 Gohm each (both float in the pad-to-pad zaps), the pad not zapped with its pad fixture
only. VCM, IREF and the trim pins sit on their decoupling.

| zap | polarity, reference | current path | rail | worst figures (every corner) |
|---|---|---|---|---|
| 1 | +2 kV into PAD_P, VSS grounded | PAD_P -> P+/n-well diodes (mostly T1) -> VDD bus -> rail clamp and decoupling block -> VSS | 2.09 (ff_105c) to 2.41 V (ss_105c_bcs), held by the clamp; 2.71 V peak (ss_105c_bcs) | Vgs 1.26 V (ss_0c); vox 2.58 V, reverse 4.52 V (ss_105c_bcs) |
| 2 | -2 kV into PAD_P, VSS grounded | VSS -> N+/p-well diodes -> PAD_P | below 0.01 V | Vgs 1.00 V; vox 1.05 V (ss_0c) |
| 3 | +2 kV into PAD_P, VDD grounded | PAD_P -> P+/n-well diodes -> VDD | below 0.04 V | Vgs 1.03 V; vox 1.03 V (ss_0c) |
| 4 | -2 kV into PAD_P, VDD grounded | VDD -> rail clamp -> VSS -> N+/p-well diodes -> PAD_P | 2.09 to 2.41 V, as zap 1 | Vgs 0.93 V; vox 2.60 V, reverse 4.55 V (ss_105c_bcs) |
| 5 to 8 | as 1 to 4, into PAD_N | the same paths through the N leg | as 1 to 4 | vox 2.59 V (ss_105c_bcs, zap 8); reverse 4.57 V (ss_105c_bcs, zap 8) |
| 9, 10 | +-2 kV into PAD_P, PAD_N grounded, both rails floating | PAD_P -> P leg's P+ diodes -> VDD -> clamp -> VSS -> N leg's N+ diodes -> PAD_N (the reverse for 10) | 2.06 (ff_105c) to 2.39 V (ss_105c_bcs) | Vgs 2.48 V (ss_0c), vox 2.63 V, reverse 4.49 V (ss_105c_bcs) |
| 11, 12 | +-2 kV into PAD_N, PAD_P grounded, both rails floating | the mirror of 9 and 10 | as 9, 10 | as 9 and 10, to the printed digit |

Zaps 1 to 4 are judged by the specification's hbm_vgs and the project's hbm_vox and hbm_vrev, zaps 5
to 12 by the project's hbm_pin_vox (<= 3.0 V) and hbm_pin_vrev (<= 5.0 V): every one is met at every
corner (`signoff run signoff/genpadrx.toml` in the clean-clone CI of tree a3e402c, all six blocks extracted, the floorplan's
straps in the bus model; with the drawn macro's straps, tree e8baa4d, each thin-oxide and reverse figure of
this table reads 0.02 to 0.05 V higher and the rail up to 0.05 V higher: the rows above). In the pad-to-pad zaps the whole zap passes through the rails and both ladders, and the pair's
two gates are held by their own secondary stages, one near each rail: its Vgs there, 2.48 V, is the
largest Vgs of any zap (the specification's hbm_vgs names the four zaps into PAD_P, where it is
1.26 V).

**Rating and model tolerance.** The highest level at which all twelve zaps keep vox at most 3.0 V and
the reverse stress at most 5.0 V (hbm_rating, a bisection in 125 V steps per corner, a stretch row with
4 kV as its aim) is 2.375 kV at ss_105c and ss_105c_bcs, 2.625 kV at ss_0c and 2.75 kV at tt and
ff_105c (tree e8baa4d, the drawn macro's straps; 2.375 to 2.875 kV with the floorplan's): **the
protection is rated 2 kV HBM**, with 0.375 kV of margin at its worst corner. Above that the
reverse stress of a zap whose current crosses the clamp is what fails (zaps 1 and 8 first: a pad's
diodes in series with the clamp;
the thin oxide still has 0.5 V in hand). The 4 kV aim is out of reach as drawn (signoff/pending,
hbm_rating; three attempts in *Design failures*, section "The protection's rating"). With every ladder junction degraded to half its
modelled current at any voltage (twice the on-resistance and half the forward law; hbm_degraded_*,
stretch rows), the 2 kV zaps keep neither the thin oxide (vox 3.32 V at ss_105c_bcs, zap 4; 3.02 to
3.13 V at tt in the zaps through the clamp) nor the reverse stress (5.43 V at ss_105c_bcs, zap 8; 5.01 to
5.09 V at tt in the same zaps; tree e8baa4d). The thin oxide held (2.92 V) before the clamp's inverter PMOS went to 120 um for the
hold loop with the decoupling block on the rail (Design failures, section "CDM by design"). So the 2 kV
figures tolerate a junction model that is optimistic by less than a factor of two in resistance; how
far the kit's ESD diode data holds for the drawn junctions stays open (hbm_junction_model).

The pair's Vgs in zap 1 reads 1.26 V at worst (ss_0c; 1.25 V with the drawn macro's straps, tree e8baa4d), against 1.66 V with the ladder sized for 12 GHz
at 35 % on the pad node (the clean-clone CI of tree 2a766b9); which of the weighting, the decoupling
block and the clamp's inverter moved it was not isolated.

- **Secondary stage.** The primary diodes leave a residual voltage on each ladder node: their forward
  drop, their on-resistance and the rail. Rs (about 76 ohm) and the small dual diode on GATE divide
  that residual away from the thin gate. Two more strings hold the gate where the rails move apart
  in zaps 1 and 4. The two-diode string from VDD to GATE stops the gate falling more than two diode
  drops below VDD in zap 4, where VSS is pulled below VDD by the rail voltage and the pair's drains
  sit on VDD. The string from GATE to VSS holds the gate to its bulk in zap 1, where the dual diode
  alone would let the gate ride one drop above a rail that is 2 to 3 V up. Every sg13_lv device is
  held to 3.0 V gate-to-any-terminal (hbm_vox, worst 2.64 V). The trim switches' gates are driven
  from VCM, never from VDD, so zap 4 cannot put the rail across them. GATE's own n-well (see "What it
  is") conducts only milliamperes forward in a negative zap, beside the secondary stage's N diode, and
  moved no HBM figure when it was checked (design review D5's work, the ladder then sized for 12 GHz:
  with XNWG taken out of a copy, hbm zap 1 read Vgs 1.586 V at tt and 1.661 V at ss_0c, against 1.587
  and 1.661 V with it; `signoff sim ... hbm --at zap=1`, both corners).
- **Rail clamp.** Zaps 1 and 4 need a path from VDD to VSS. The RC trigger sees the rail jump and
  turns the 10 mm hv NMOS on within the zap's edge; the kick capacitor lifts its gate in the first
  nanosecond. The hold then keeps the clamp on while the rail is above its detector threshold, so the
  clamp regulates the rail near 2.1 to 2.4 V until the 100 pF has drained. A reverse junction sees
  the rail plus the conducting diode's forward drop and its on-resistance: hbm_vrev is 4.59 V at worst,
  against hv BVDSS of 5.3 V minimum. The decoupling block (315 pF) beside the clamp takes the zap's
  first nanoseconds; the clamp's inverter PMOS, 120 um so that the hold loop stays within two
  excursions with the block on the rail, lifts the gate later than at 240 um, and the rail's first peak
  reads 2.75 V at ss_105c_bcs (stretch hbm_vrail, missed).
  An edge trigger makes the clamp fire when the IP is powered, too (hbm_pwr_*, VDD on at 1.32 V through
  2 nH). The clamp stays off in a 1 us power-up (0.089 mA at most). It lets go after a 10 ns power-up
  to 1.32 V, and to 1.45 V with overshoot (0.22 uA at 5 us). In the powered zap the block and the
  bench's 2 nH package ring at about 200 MHz, and the first overshoot sets hbm_pwr_vrev at 4.93 V
  (ss_0c), 0.07 V under its row (Design failures, section "CDM by design").
- **The pad node's share.** The architecture (Budgets, primary diodes) plans at least half of the
  diode edge in T1, where the zap enters, so that the pad side stays near its rail and the opposite
  junction within 5.0 V. T1 now holds 69.3 % (390 um NMOS and 557 um PMOS of 563 and 803 um a leg; see
  "The lumped artificial line"), weighted to the pad for CDM (design review E1). hbm_vrev reads 4.59 V
  at worst (ss_105c_bcs, zap 4; 4.54 V at ss_105c with 35 % in T1 and the floorplan's straps), 0.41 V
  under the row and 0.71 V under the hv BVDSS minimum: in HBM's 150 ns the segments pass current to all four sections, so the
  weighting moves the HBM figures less than the CDM ones. The powered zap reads more, hbm_pwr_vrev
  4.93 V (ss_0c, zap 1). The thin-oxide figures stay inside 3.0 V (hbm_vox 2.64 V, hbm_vgs 1.25 V): the
  secondary stage holds the gate.
- **Supply buses.** The figures include the VDD and VSS straps between the pads, the two cores, the
  clamp and the decoupling block as a resistance model: 0.14 ohm on zap 1's path (9.6 squares), from
  the drawn macro's TopMetal2 straps at their maximum sheet resistance (models/bus.sp; the floorplan
  document, section "The straps' resistance"; the floorplan before the drawing gave 0.10 ohm). The
  design review (C5) counts every 0.1 ohm more between a core's rails and the clamp as 0.13 V off the
  thin-oxide margin at 1.33 A. That margin is 0.36 V here (3.0 V less hbm_vox's 2.64 V).
- **What the HBM figures rest on.** The kit's MOS cards give the ladder's drain junctions their
  capacitance and leakage, but not a forward law that can carry 1.33 A. PSP's JUNCAP2 turns linear
  above about 2 mA an instance, and the card's RF body network adds about 4 kohm um in series (the
  design review, R6). Each ladder junction therefore carries, beside its MOS junction, the
  high-current forward law of the kit's ESD diodes (sg13g2_esd.lib, diodevss_2kv and diodevdd_2kv)
  per um of junction edge (models/esd_junction.sp). Each also has an on-resistance of 330 ohm um
  (N+/p-well) or 480 ohm um (P+/n-well) from the same data (models/diode_ron.sp). On the bare MOS
  cards, with those models taken out, the HBM rows fail: `make hbm-bare`, tt, all five blocks
  extracted, worst over the four zaps gives vgs_peak_v 3.37 V (zap 2), vox_peak_v 4.93 V (zap 4),
  vrev_peak_v 9.51 V (zap 4) (build/bare/hbm.txt; the pending list's row hbm_junction_model). The HBM figures are therefore only as good as the kit's ESD diode data is for
  these drawn MOS junctions. That stays open until silicon or a calibrated junction model settles it.

### Field-induced CDM

The cdm bench (benches/cdm.sp) follows the field-induced method of ANSI/ESDA/JEDEC JS-002: the unpowered
die's capacitance to the field plate (4.0 pF in all: 2.5 pF on VSS and the substrate, 1.0 pF on VDD,
0.15 pF on each pad), 10 pF of decoupling from VDD to VSS (the least of the clamp_loop bench's range),
and a grounded pogo pin (5 nH, a 47 ohm arc, the 1 ohm sense) that discharges it through PAD_P or
PAD_N. The head is fitted to the standard's small verification module (6.8 pF): the deck carries that
module on the same head and reads 2.87 A at test condition (TC) 250 through a 1 GHz oscilloscope
model, against the standard's 2.9 A. Through a pad of this IP it gives 3.2 A with a 92 ps rise at TC
250 (6.4 A at TC 500). The die's capacitance (cdie) and the chip's decoupling (cdec) are the deck's
parameters, so that the bench stands for other packages (design review E2). Figures from `signoff run signoff/genpadrx.toml` in the clean-clone CI of tree e8baa4d,
every corner, all six blocks extracted:

| figure | TC 250, worst (where) | TC 250, tt | TC 500, worst | limit |
|---|---|---|---|---|
| peak current through the pad | 3.23 A | 3.23 A | 6.46 A | |
| thin-oxide stress, every sg13_lv device (cdm_vox) | 2.42 V (ss_0c, -250 V, PAD_N) | 2.40 V | 3.35 V (ss_0c, +500 V, PAD_N) | <= 3.0 V |
| reverse stress, ladder and clamp junctions (cdm_vrev) | 4.93 V (ss_0c, -250 V, PAD_P) | 4.91 V | 8.54 V (ss_105c_bcs, -500 V, PAD_P) | <= 5.0 V |
| rail (VDD - VSS), -250 V through PAD_P | 2.13 V (ss_105c_bcs) | 2.00 V | | |

**The IP meets its CDM rows at TC 250 at every corner**, by design (design review E1): the ladder is
weighted to the pad, so the section that the discharge meets first has half the on-resistance it had,
and the decoupling block (315 pF beside the clamp) holds the rail while the RC-triggered clamp, sized
for HBM's 100 ns, is still turning on. On the ladder alone the reverse stress read 6.90 V at tt; before
either, 8.72 V (9.20 V at worst). Seven attempts are recorded (*Design failures*, section "Field-induced
CDM", and one record each in doc/attempts/).

**CDM rating: 3.22 A.** The highest peak pin current at which all four discharges keep both rows
(bench cdm_rating: a bisection over the TC in 15.625 V steps, at every corner) is 3.22 A, at TC 250 V
on the bench's die, the same at every corner (3.2182 to 3.2193 A; 3.42 A at TC 265.6 V before the drawn
macro's straps replaced the floorplan's in the bus model); the next step fails on the
reverse stress of -TC through PAD_P. The rating is a current so that it does not depend on the
package: on a larger die the same TC drives more current (3.61 A at TC 250 on JS-002's small module,
6.8 pF; 4.60 A on its large one, 55 pF), and there the rows miss (vrev 5.46 and 7.90 V; `make cdm-dies`,
tt; Characterisation, "Field-induced CDM over package sizes"). So the IP holds the TC at which its pin
sees 3.22 A or less, resting on its own 315 pF of decoupling and the 10 pF of the chip's that the bench
holds; more of the chip's decoupling next to the IP lowers the rail further. The stretch aim, 6.4 A
(TC 500 on the bench's die), is missed and on the pending list. The reverse figure is a stress on the
pad's junctions against the 5.0 V that the HBM rows hold; the bench models no breakdown or failure
current, so it says nothing of whether a junction fails above 5 V for 100 ps.

### Power-off with the link partner on

The poweroff bench (benches/poweroff.sp) leaves VDD without a source, on 1 nF of decoupling and a load of
1 kohm (a powered lane's worth of current) or 1 Mohm (the leakage of an idle rail), while the partner
drives PRBS7 at 10 Gb/s into both pads from 50 ohm at 0.8 V common mode. Figures from `signoff run signoff/genpadrx.toml` in the clean-clone CI of tree a3e402c,
every corner, all six blocks extracted:

| figure | 1 kohm rail load | 1 Mohm rail load | row |
|---|---|---|---|
| where VDD settles under the pattern | 0.33 to 0.48 V | 0.51 (ss_0c) to 0.71 V (ff_105c) | poweroff_vdd (stretch): <= 0.43 V, missed |
| mean current into the two pads | 0.35 to 0.50 mA | under 1.3 uA | poweroff_ipad (binding since design review E3): <= 1 mA, met |
| thin-oxide stress, every sg13_lv device | 0.81 V | 0.83 V | printed only (no row since design review E3: no source exceeds 0.85 V) |
| reverse stress, ladder and clamp junctions | 0.82 V | 0.83 V | printed only |

The unpowered IP is safe with its partner on: no device sees more than 0.83 V, and the partner's
drivers give at most 0.50 mA, a quarter of a milliampere a pad. But the pads lift the unpowered VDD to
0.5 to 0.7 V on a lightly loaded rail, above the lv NMOS threshold, because the ladder's gate-tied PMOS
diodes (and the secondary stage's on GATE) conduct as transistors from a pad that stands |Vtp| above the
rail. A chip that must stay fully off while its partner drives the link should load the rail or hold
it low. Three attempts are recorded (*Design failures*, section "Power-off with the link partner on");
the third, each PMOS with its source on its tap, reads 0.27 V at tt on the schematic and needs the
ladder core redrawn; the row stays on the pending list.

### Not simulated

- Powered zaps 3 and 4 (the powered bench runs zaps 1 and 2 only).
- Machine model, TLP, and any failure current or second breakdown, in HBM or CDM. The cards model
  neither snapback nor thermal failure. CDM is simulated for the field-induced method only, on a lumped
  die and package capacitance; no package inductance between the pads and the die.
- Noise beyond the noise bench: the bench runs at trim code 100 with a noiseless IREF source and a
  noiseless supply; it gives no common-mode noise, no noise of the reference or of the supply (no
  supply rejection), and no noise above 20 GHz or below 20 MHz in its figures.
- Power-off with a partner driving other than 0.8 V common mode, or a rail other than the bench's two
  loads on 1 nF; a power-up while the partner drives (the bench starts and stays unpowered).
- Common-mode return loss, supply rejection, and the effect of a package or bond wire on the pads'
  match. The sparam bench's pads see a 40 fF fixture each; the kit's bondpad model is empty.
- The Touchstone view covers tt and the return loss's worst corner only, at trim code 100, small
  signal about the operating point; it holds no package or bond wire.
- The inductors themselves (see Area). The line segments are L-R models with Q = 10 at 8 GHz.
- The decoupling block's sheet resistance: the extraction is capacitance only, and its Metal5 VSS plane
  and TopMetal1 VDD sheet, estimated at 40 to 60 mohm together, are not in any bench (the CDM rows keep
  0.26 V for them, about 0.2 V at 3.2 A).

## The real-number model

model/genpadrx_rnm.sv is a real-number SystemVerilog model of the front end for system simulation: real
inputs `src_p`, `src_n` (each pad's 50 ohm source, as its open-circuit voltage, as the benches drive the
pads), a step clock `clk` of period DT = 0.25 ps, and real outputs `pad_p/n`, `gate_p/n` (the buffer's
inputs) and `out_p/n`. It runs in Icarus Verilog (`iverilog -g2012`; 12.0 and 13.0 were run). With x the
source's excursion from VCM:

- **Pad** (static; the line's reflections are left out): pad = held(x) with PAD_VCM, K_PAD and the holds
  below.
- **Gate**: x through a delay TD_GATE, real poles P1_GATE, P2_GATE and a complex pair (F_GATE, Q_GATE),
  each section of unity gain at DC, then held with K_GATE: the source-to-gate transfer of the .ac is
  K_GATE e^(-j w TD) / ((1 + j f/P1) (1 + j f/P2) (1 + j f/(Q F) - (f/F)^2)).
- **Holds**: held(x) = Y0 + K x - (K - S_HI) W_HI ln(1 + e^((x - x_HI)/W_HI)) + (K - S_LO) W_LO
  ln(1 + e^((x_LO - x)/W_LO)), with x_HI = (HI - Y0)/K and x_LO = (LO - Y0)/K: slope K about the common
  mode; at the level HI (LO) the ladder (at the pad) or the secondary stage (at the gate) takes the
  current, and the slope bends over about W of source to S_HI (S_LO).
- **Buffer**: y = VSW tanh(A (gate_p - gate_n) / VSW), VSW being the tail current times the load (the
  differential limit), then a delay TD_BUF and real poles; out_p,n = OCM +- y_filtered / 2.

Every parameter comes from block runs at the corner, made by the command bench `model`
(benches/model.py) on the sign-off netlists (all five blocks extracted): benches/model_front.sp (the
whole IP, pads driven from 50 ohm at 0.8 V: .ac in differential mode, and a DC sweep of the P source
from -2.5 to 4.5 V) and benches/model_buffer.sp (the buffer and its mirror alone: .ac and a DC sweep of
the differential input). genpadrx/polefit.py fits the fewest poles (a pair counting two) within 0.25 dB
and 5 degrees up to 15 GHz for the source-to-gate transfer, and within 0.5 dB and 5 degrees on real poles
for the buffer (above its pole the buffer falls more slowly than a pole: a zero that the model leaves
out); genpadrx/holdfit.py fits the holds within 50 mV of the sweep. The bench then runs the model's
self-checking testbench (model/genpadrx_rnm_tb.sv: every output finite at every step; the rest state;
the gain's sign and size against the buffer's block run; the pad's and the gate's holds against the DC
sweep at four sources; the limit), runs the model on the prbs bench's PRBS7 (model/genpadrx_rnm_prbs.sv)
and, at tt (where model_eye_error binds), the prbs deck on the transistors, and reads the eyes with
benches/eye.py. At the other corners the signoff run takes the model's eye alone (model_eye_height);
`make model-corners` (MODEL_COMPARE=all) runs the transistors there too, for the table below.

Parameters at each corner (`make model-corners` on this tree, all five blocks extracted, the model's
decks on Sparse 1.3; each corner's rnm_params.svh in build/model-corners/spec/model/CORNER/; the
signoff run's model bench reads the same at every corner):

| parameter | tt | ss_0c | ss_105c | ff_105c | ss_105c_bcs |
|---|---|---|---|---|---|
| K_PAD, pad per source (V/V) | 0.5227 | 0.5437 | 0.5448 | 0.5010 | 0.5060 |
| PAD_HI, S_PAD_HI: the pad held at (V), slope | 1.932, 0.110 | 1.890, 0.082 | 1.800, 0.065 | 1.981, 0.102 | 1.804, 0.065 |
| PAD_LO, S_PAD_LO (V), slope | -0.627, 0.262 | -0.710, 0.244 | -0.648, 0.171 | -0.497, 0.274 | -0.643, 0.202 |
| K_GATE, gate per source (V/V) | 0.4774 | 0.5003 | 0.5015 | 0.4535 | 0.4591 |
| GATE_HI, S_GATE_HI: the gate held at (V), slope | 1.744, 0.056 | 1.747, 0.044 | 1.599, 0.033 | 1.658, 0.062 | 1.600, 0.035 |
| GATE_LO, S_GATE_LO (V), slope | -0.481, 0.156 | -0.594, 0.165 | -0.459, 0.107 | -0.275, 0.135 | -0.447, 0.136 |
| TD_GATE (ps) | 6.23 | 6.13 | 6.42 | 6.42 | 6.67 |
| P1_GATE (GHz) | 5.43 | 5.01 | 5.08 | 5.92 | 5.91 |
| F_GATE (GHz), Q_GATE | 15.24, 1.211 | 14.94, 1.262 | 14.91, 1.235 | 15.56, 1.147 | 15.23, 1.157 |
| A_BUF (V/V) | 3.293 | 3.598 | 2.927 | 2.714 | 2.559 |
| VSW_BUF, the limit (mV) | 831.8 | 854.4 | 837.5 | 781.3 | 741.5 |
| OCM_BUF (V) | 0.790 | 0.646 | 0.634 | 0.935 | 0.716 |
| TD_BUF (ps) | 4.10 | 4.03 | 4.82 | 4.62 | 4.80 |
| P1_BUF (GHz) | 6.97 | 6.44 | 6.57 | 7.62 | 7.57 |

Agreement on the prbs bench's PRBS7 (`make model-corners`, the same run; the model's eye and the
transistors', both read by benches/eye.py, from each corner's command.log; the row model_eye_error binds at tt only, the row
model_eye_height, the model's own eye against 150 mV, at every corner):

| corner | model eye (mV) | transistors' eye (mV) | eye error (%) | model width (UI) | transistors' width (UI) |
|---|---|---|---|---|---|
| tt | 242.23 | 239.87 | 0.99 | 0.982 | 0.975 |
| ss_0c | 261.35 | 258.36 | 1.16 | 0.975 | 0.965 |
| ss_105c | 215.80 | 213.75 | 0.96 | 0.976 | 0.968 |
| ff_105c | 199.82 | 198.92 | 0.45 | 0.988 | 0.983 |
| ss_105c_bcs | 190.75 | 189.39 | 0.72 | 0.988 | 0.982 |

The model reads its eye 0.45 to 1.16 % high at every corner. No corner's fit takes a second real pole
(P2_GATE, P2_BUF and the buffer's pair are 0, none); W_* (the bends) and the fits' errors are in each
rnm_params.svh's header (source to gate within 0.15 to 0.19 dB and 2.2 to 2.9 degrees, the buffer within
0.24 to 0.34 dB and 1.0 to 1.5 degrees, the holds within 6 to 46 mV, the buffer's tanh law within 9.9 to
51.1 mV of its DC sweep). The transistors' eyes here equal the prbs bench's of the sign-off run at every
corner (the same deck on the same netlists).

What the model leaves out: the pad's dynamics (its reflections), the common-mode path, the supply (the
holds are taken powered, at the corner's VDD), the rail clamp and everything of an HBM zap (unpowered),
mismatch and offset, noise, and the trim (code 100 only).

## Integration: the hard macro

genpadrx is delivered as a hard macro, top cell genpadrx (layout/genpadrx.py, `make macro-layout`;
build/layout/genpadrx.gds, never committed), with its LEF abstract (`make lef`, build/lef/genpadrx.lef,
written by Magic from the drawn GDS) and its LVS netlist ip/genpadrx_macro.sp. `signoff run
signoff/genpadrx_macro.toml`: DRC clean in the kit's decks (no density or antenna rules), its TopMetal2
spaces within the kit's recommended TM2.bR by the project's own measurement (row tm2_wide_run: 43.00 um
of parallel run at most, against 50 um, in the clean-clone CI of tree ec65480; *Layout: the six drawn
cells*, section "Wide-line spacing"), LVS matched
with the six inductors as the kit's inductor2 devices (the kit's KLayout deck, which signoff runs for a
cell holding inductor2), the LEF judged true of the layout, and the macro's own rows at the five corners
of Results: the return loss and the eye height open, the eye width met (below). The
macro is 844.5 x 703.8 um, 0.594 mm2; doc/floorplan.md describes it and doc/layout_genpadrx.png shows it.
Coordinates here are the macro's own, in um: x = 0 on its centre line (the LEF's ORIGIN is 422.24 0),
y = 0 at the pads' outer edge, which faces the chip's edge.

| pin | metal and place | use |
|---|---|---|
| PAD_P, PAD_N | the kit's bondpad, 80 x 80 um, TopMetal2 and TopMetal1, x -90 .. -10 and 10 .. 90, y 0 .. 80 | signal, the bond pads |
| VSS, VDD | bondpads at x -190 .. -110 and 110 .. 190, y 0 .. 80; also the VSS and VDD straps (TopMetal2) | ground, supply (1.2 V) |
| OUT_P, OUT_N | Metal5, 1 um wide, at the top edge (y 703.8), at x -199.75 and -170.0, each about 700 um of its own line from the buffer (59.79 and 57.65 fF, 1.4 fF between them, in the macro's extraction, `make macro-netlist` on tree ec65480) | the buffer's outputs, to the core side of the chip |
| VCM, IREF, TRIM2, TRIM1, TRIM0 | Metal5, 1 um wide, at the top edge (y 703.8), at x 160.5, 154.5, 162.5, 158.5 and 156.5 | static levels, to the core side of the chip |

- **Keep-outs.** Each of the six inductors keeps the kit's 30 um around its coil (its IND box: no fill,
  no devices); their boxes lie in two columns at x -422.2 .. -261 and 261 .. 422.2, y 86 .. 550. The LEF
  covers every metal of the macro, the inductors' no-fill areas on Metal1 to TopMetal2 included, as pins
  or obstructions: nothing of the chip may be routed over the macro. The pads' passivation openings are
  the kit bondpad's (2.1 um inside each pad).
- **Decoupling.** The IP holds 315 pF from VDD to VSS (the decoupling block, 5 x 20 tiles of sg13_hv MOS
  and MIM, on the clamp through the drawn straps). The CDM rows assume 10 pF more from the chip (the cdm
  bench's cdec) and the HBM powered zap a 2 nH package; the chip's own decoupling beside the IP lowers
  the 200 MHz ring of the block with the package (*Design failures*, section "CDM by design").
- **ESD.** HBM 2 kV into either pad and pad to pad at every corner (the rows of Results); the rating on
  the bench's twelve zaps is 2.375 kV at worst (stretch, pending). CDM: the rows met at TC 250 on the
  bench's die (4 pF to the plate), and the rating as a current: **3.22 A** peak through a pin (Field-
  induced CDM), which does not depend on the package. Both rest on the ladder junctions' high-current
  model from the kit's ESD diode data and on the straps' resistance from the drawing (models/bus.sp,
  doc/floorplan.md): the drawn clamp and decoupling block sit above the VDD strap, so cdm_vrev has less
  margin than the floorplan gave (Results).
- **What the inductors' figures rest on.** Each coil's inductance is the modified Wheeler expression for
  its drawn geometry, its loss Q = 10 at 8 GHz, its capacitance to the substrate Magic's TopMetal2 figures
  over its length (models/inductor2.sp); each lead's feed to its ladder node is a partial self-inductance
  on paper (Grover), which the macro's netlist puts in series with its coil. No EM run stands behind any
  of them, and the coupling between coils and feeds is left out.
- **The return loss at the macro's pads is not met.** The macro's row (at least 10 dB to 8 GHz, on the
  macro's own netlist: Magic's capacitance-only extraction of the drawing without its inductors, the six
  inductors added with their feeds) reads 1.47 dB at tt and 1.38 dB at worst (ss_105c_bcs; 1.38 to 1.53 dB
  over the five corners; `signoff run signoff/genpadrx_macro.toml` in the clean-clone CI of tree ec65480): the feeds, 183 to 516 um from each coil to its tap, add 352, 741 and 1120 pH to
  segments of 679, 150 and 151 pH. Without the feeds' inductance the netlist as first drawn read 11.26 dB.
  The specification's return-loss row is met on the ladder as sized (Results, 12.02 dB at worst), with each
  segment a coil alone; a macro that keeps it needs the coils within about 40 um of the ladder's taps
  (*Design failures*, section "The macro's line"). Pending.
- **The eye at the macro's output pins is not met.** The macro's eye row (the prbs bench's sources and
  PRBS7 at the drawn pads, 20 fF on each output pin, at least 150 mV) reads 127.63 mV at tt and 103.99 mV
  at worst (ss_105c_bcs; 103.99 to 131.6 mV over the five corners; 105.94 mV at ss, 1.32 V, 105 C with
  worst-case passives, `signoff sim signoff/genpadrx_macro.toml macro_prbs --corner ss_105c --at vdd=1.32`, once outside CI, on tree 46b695e's drawing); its width, 0.84 to 0.90 UI, is met (the same run as
  the return loss's). The eye figures of Results are on
  ip/genpadrx.sp, whose outputs carry the buffer cell alone and 20 fF. The macro's output wiring (about
  58 fF a pin) and its line's feeds take the rest; the real-number model, whose poles come from
  ip/genpadrx.sp, reads 241.87 mV at tt (`signoff sim signoff/genpadrx.toml model --corner tt` on tree 46b695e's netlists), 89.5 % above the macro's transistors (*Design failures*, section
  "The macro's eye"). Pending.

## Layout checks

| cell | DRC (kit's decks) | LVS | own rows (signoff run of its configuration) |
|---|---|---|---|
| esd_ladder_core | no violation | 15 devices and 12 ports match | core_leak 0.043 uA at ff_105c (<= 2 uA; 0.034 to 0.043 uA over tt, ss_0c, ff_105c); latch-up distance 11.16 um (<= 20 um) |
| rail_clamp | no violation | 20 devices and 2 ports match | ramp_current 0.075 mA at ss_105c (<= 1 mA; 0.055 to 0.075 mA over tt, ss_105c, ff_105c); latch-up distance 11.61 um (<= 20 um) |
| rx_term | no violation | 20 devices and 8 ports match | rterm_dc, one side at DC and code 100: 50.01 ohm at tt, 54.81 ohm at ss_0c, 45.44 ohm at ff_105c (44 to 56 ohm); latch-up distance 2.50 um (<= 20 um) |
| cml_buffer | no violation | 4 devices and 7 ports match | buffer_alone_gain, on an ideal 1.5 mA tail, 20 fF a side: 8.65 dB at ff_105c (>= 6.02 dB; 10.44 dB at tt, 9.42 dB at ss_105c); latch-up distance 5.86 um (<= 20 um) |
| tail_mirror | no violation | 3 devices and 3 ports match | mirror_out, IREF 100 uA, TAIL at 0.26 V: 1468.8 uA at ss_0c (1350 to 1650 uA; 1469.7 uA at tt, 1472.5 uA at ff_105c); latch-up distance 9.20 um (<= 20 um) |
| decap | no violation | 2 devices and 2 ports match | decap_c, at the corner's supply, 10 MHz: 314.6 pF at ss_0c (>= 300 pF; 315.7 pF at tt, 315.0 pF at ff_105c); latch-up distance 10.8 um (<= 20 um) |

These come from `signoff run signoff/CELL.toml` for each of the six cells, in the clean-clone CI of tree
a3e402c, each SIGNOFF PASS (build/signoff/CELL/report.json). Each report lists the same sha256 for the cell's GDS and
its netlist as the genpadrx run's report. Wiring extracted (capacitance only): 235.5 fF in the ladder core
(65.2 x 70.5 um), 4142 fF in the clamp, 12718 fF in the decoupling block, 83.5 fF in rx_term, 27.15 fF in cml_buffer and 477.2 fF in
tail_mirror. DRC ran the kit's decks without density rules (no cell asks for them) and without antenna
rules (the reports' notes). The rail_clamp run also caught its planted layout fault, clamp_gate_via (the
clamp gate strap's via left out), by lvs. Since these runs and the genpadrx run, `make layout` has
written the five GDS files again (their bytes carry the time of writing; doc/plots.py finds each one's
shapes equal, layer by layer, to what the genpadrx run extracted), and ip/rail_clamp.sp has changed in
its header comments only. The layout document (Layout: the five drawn cells) describes
the cells, the strap ratings and the latch-up measurement.
