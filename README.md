# genpadrx

genpadrx is the receive pad front end of a 10 Gb/s chip-to-chip link on IHP SG13G2 (1.2 V, 1.08 to
1.32 V, 0 to 105 C). Per leg, a four-node distributed ESD ladder is also a 50 ohm artificial line;
an RC rail clamp, a trimmed 100 ohm termination with its centre tap on the 0.8 V common mode, and a
resistor-loaded CML buffer complete it. The ladder protects the buffer's thin-oxide input to 2 kV HBM
while it holds the differential return loss at or below -10 dB to 8 GHz. It is hand-written SPICE at
transistor level on sg13_lv and sg13_hv devices, rppd and cap_cmim.

## Block diagram (one leg; the N leg is the same cell)

```
        pad      T1        T2        T3        T4    RX (line end)
PAD_P ---+--Ron--+         +         +         +      |
         |  Ron--o--[L1]---o--[L2]---o--[L3]---o------+--- rx_term: 50 ohm to VCM, 3 trim bits
       Cpad  D1  |   D2    |   D3    |   D4    |      |
    (fixture)    (dual diodes, esd_ladder_core)       +--Rs--+ GATE --> cml_buffer --> OUT_P/OUT_N
                                                        Ds + Dstring (secondary, in the core)
Ron, and each junction's high-current law: models outside the drawn core (models/).
[L] line_segment: L with R = 2 pi 8 GHz L / 10 (Q = 10 at 8 GHz), outside the drawn core.
rail_clamp: VDD -- R --+-- C -- VSS, hv inverter, rail-gated hold, 6 mm hv NMOS VDD->VSS.
tail_mirror (hv): IREF 100 uA -> 1:10 -> TAIL.
```

| cell (file) | ports |
|---|---|
| genpadrx (ip/genpadrx.sp, the top, .included by the decks) | PAD_P PAD_N OUT_P OUT_N VCM IREF TRIM2 TRIM1 TRIM0 VDD VSS |
| esd_ladder (ip/esd_ladder.sp, the level above the core) | PAD RX GATE VDD VSS |
| esd_ladder_core (ip/esd_ladder_core.sp, leaf) | T1 T2 T3 T4 RX GATE GN GP GS VDD VSS |
| rail_clamp (ip/rail_clamp.sp, leaf) | VDD VSS |
| rx_term (ip/rx_term.sp, leaf) | INP INN VCM TRIM2 TRIM1 TRIM0 VDD VSS |
| cml_buffer (ip/cml_buffer.sp, leaf) | INP INN OUTP OUTN TAIL VDD VSS |
| tail_mirror (ip/tail_mirror.sp, leaf) | IREF TAIL VSS |
| line_segment, diode_ron, esd_dn / esd_dp, pad (models/) | models outside the drawn cells |

The core has three ports beyond the plan's (GN, GP, GS): the secondary stage's diodes get their own
on-resistance and high-current models, as the primaries do (second review, case 1).

RESULTS_TABLE

## Commands

- `make` sizes the ladder (`python -m genpadrx.sizing`, writing models/ladder_values.sp) and runs
  every bench at tt with `signoff sim`, then prints the results table.
- `make test` is the test command: pytest (the sizing tool), then `signoff run` on each configuration
  in signoff/, then the pending list signoff/pending. CI runs it through `.ci/run`.
- `make char` runs the one-device decks (docs/characterisation.md); `make load` remakes the sizing
  tool's load table from char/rx_load.sp.

## Tools the project needs

- `signoff`, the project's sign-off command, already on the machine. Only its last line
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every item that failed is on the pending
  list signoff/pending, which CI prints.
- ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT (both on the machine); Python 3.11 with numpy,
  scipy, pytest and matplotlib, which `.ci/run` installs into .venv; make and patch from Debian.

## Documents

- docs/characterisation.md: the one-device decks and what they set.
- docs/review.md: the review table, each finding with the test or run that shows it handled.
- docs/failures.md: each design failure met, with its cause and fix.
