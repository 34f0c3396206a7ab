# lobmix

lobmix is the 5.8 GHz down-conversion channel of an FMCW radar sensor in IHP SG13G2. It
multiplies the received echo at the RF pins with the chirp LO and delivers the beat at a low
IF, in a high range (at least 22 dB) for distant targets and a low range (5 to 11 dB) for
close ones, chosen by the RANGE pin. It runs from one 1.2 V supply (+/-5 %) from -20 to
85 C and uses only sg13_lv devices, rppd resistors and cmim capacitors, with a lumped
model for its inductor.

The core is a tail-less double-balanced Gilbert cell. A PMOS bleed carries most of the Gm
current through a centre-tapped inductor that tunes out the switch-source capacitance, so
the load drop stays small and every device stays saturated at 1.14 V. A servo holds that drop
at VDD/4. Around the core sit a CML LO buffer whose swing is held at VDD/3 and whose high
level follows a switch replica, a constant-gm bias with start-up, and a pseudo-differential
resistive-feedback IF amplifier with CMFB. The mixer core and the LO buffer are drawn in
Magic and signed off on their extracted netlists.

## Block diagram

```
 RANGE ──► rangebuf ── rng_b ─────────────────────────────────────┐
                                                                   ▼
 RFP/RFN ──► Gm pair ──X+/X-──► switch quad ──M+/M-──► Rin ──► IF half x2 ──► IFP/IFN
   (10k to V_GRF)  │  │              ▲           │   (range PMOS)    ▲       10k || 2p
                   L1 L2             │           └── bleed servo     │
                  CTP─Cmid─CTN       │                │           CMFB (output CM)
                  bleed/2 bleed/2 ◄──┼────────────────┘
 LOP/LON ──► LO buffer (CML, swing VDD/3, high level from a switch replica) ──► switch gates
 bias (constant-gm, start-up): vbn, vbp, V_GRF from a Gm replica, VDD fractions
```

| Cell | Source | Content |
|---|---|---|
| lobmix_bias | cells/lobmix_bias.sch | beta multiplier (K = 4), start-up, Gm replica loop for V_GRF, reference divider |
| lobmix_lobuf | cells/lobmix_lobuf.sch, layout/lobmix_lobuf.tcl | CML pair, R_LO, replica loop holding the swing at VDD/3, common PMOS load set from a switch replica |
| lobmix_mixer | cells/lobmix_mixer.sch, layout/lobmix_mixer.tcl | the RF core: Gm pair with gate bias, switch quad, RL and Cpole, two bleed halves |
| lobmix_servo | cells/lobmix_servo.sch | bleed servo: senses the M+/M- common mode, drives the bleed gate through a mirror |
| lobmix_ind | spice/lobmix_ind.spice | lumped centre-tapped inductor, Q = 10, split tap with Cmid |
| lobmix_ifhalf | cells/lobmix_ifhalf.sch | two-stage Miller opamp, Rf, Rin_a, switched Rin_b |
| lobmix_cmfb | cells/lobmix_cmfb.sch | output CM sense and amplifier driving both halves |
| lobmix_rangebuf | cells/lobmix_rangebuf.sch | two inverters |
| lobmix_ifamp, lobmix_core, lobmix | spice/ | levels above the leaf cells, estimates of the routes between cells |
| lobmix_inner_wires | spice/wires_*.spice | the drawn cells' own wiring, taken from their extraction, for a configuration that simulates a drawn cell as a schematic |

## Results

Figures from the CI run of commit 9529261 (`bash .ci/run` on a fresh clone with an empty
HOME, 2026-12-22, verdict SIGNOFF OPEN) at the corners tt, ss_cold (ss, 1.14 V, -20 C, wcs
passives) and ff_hot (ff, 1.26 V, 85 C, bcs passives). In signoff/lobmix.toml every block is
its schematic, and the two drawn cells carry their extracted wiring as estimates. None is
from the model, which is not built yet.

The specification's rows:

| Row | Limit | Worst | Where | Range over corners |
|---|---|---|---|---|
| conversion_gain_high | at least 22 dB | 25.6 dB | ff_hot hirange=1 | 25.6 to 26.9 |
| conversion_gain_low | 5 to 11 dB | 8.91 dB | ss_cold hirange=0 | 7.48 to 8.91 |
| gain_flatness | at most 1 dB | 0.0734 dB | ff_hot hirange=1 | 0.0643 to 0.0734 |
| if_bandwidth | at least 10 MHz | 15.2 MHz | ss_cold hirange=1 | 15.2 to 43.3 |
| compression_low | at least 60 mV | 137.8 mV | ss_cold hirange=0 | 137.8 to 148.5 at ss_cold and tt; ff_hot gave no figure in this run, because it lost less than 1 dB at 160 mV, the top of the ladder then; with the ladder to 300 mV the CI run of commit 80b64b3 gave 159.0 mV at ff_hot |
| offset_sigma_high | at most 20 mV | 16.2 mV | tt hirange=1, sigma of 30 samples | 16.2 |
| supply_current | at most 14 mA | 8.62 mA | tt hirange=1 | 8.62 |
| beat_typical | at least 22 dB | 26.3 dB | tt | 26.3 |
| beat_corners | at least 22 dB | 25.6 dB | ff_hot | 25.6 to 27.0 |
| if_loop_stability | at least 45 deg | 54.9 deg | ff_hot hirange=0 | 54.9 to 79.5 |
| cmfb_stability | at least 45 deg | 58.9 deg | ss_cold hirange=1 | 58.9 to 91.8 |
| bleed_loop_stability | at least 45 deg | 74.3 deg | tt hirange=1 | 74.3 to 86.4 |
| startup | at most 10 us | 4.72 us | ss_cold ramp_us=1 | 1.75 to 4.72 |
| noise_figure (stretch, estimate) | at most 15 dB | 13.9 dB | ff_hot hirange=1 | 13.5 to 13.9 |
| flicker_corner (stretch) | at most 200 kHz | not measured | | the model is not built yet |
| model_agreement, seq_bench, seq_reset, seq_routing, seq_setup_slack, seq_hold_slack | | not measured | | the model and lobmix_seq are not built yet (signoff/pending) |

The project's own rows, which hold the margins of the DC plan, the loops that the
specification's rows do not name, the LO edges and the kit check behind the noise figure:

| Row | Limit | Worst | Where | Range over corners |
|---|---|---|---|---|
| gm_headroom | at least 0.1 V | 0.132 V | ss_cold | 0.132 to 0.25 |
| switch_headroom | at least 0 V | 0.043 V | ff_hot | 0.043 to 0.126 |
| bleed_headroom | at least 0.05 V | 0.315 V | ff_hot | 0.315 to 0.436 |
| if_input_headroom | at least 0.05 V | 0.0927 V | ff_hot | 0.0927 to 0.0983 |
| switch_current | at least 0.15 mA | 0.222 mA | ss_cold | 0.222 to 0.275 |
| range_switch_drive | at least 0.15 V | 0.321 V | ss_cold | 0.321 to 0.624 |
| resistor_noise | 0.97 to 1.03 | 1  | tt | 1 to 1 |
| lo_swing_loop_stability | at least 45 deg | 75.2 deg | ff_hot hirange=0 | 75.2 to 79.7 |
| lo_level_loop_stability | at least 45 deg | 70.6 deg | ff_hot hirange=1 | 70.6 to 91.0 |
| replica_loop_stability | at least 45 deg | 140.7 deg | tt hirange=1 | 140.7 to 142.9 |
| lo_rise | at most 45 ps | 34.8 ps | ss_cold | 30.2 to 34.8 |
| lo_fall | at most 45 ps | 22.9 ps | ss_cold | 22.4 to 22.9 |
| lo_dip | at most 30 mV | 0.962 mV | ss_cold | 0.793 to 0.962 |

The noise figure is an estimate from .noise at frozen LO phases, because ngspice has no
periodic noise analysis. The offset row is a sigma about the mean. That run was stopped after
lobmix.toml's spec check, so it did not reach the faults, the two analog configurations or
pytest; commit 80b64b3 extends the p1db ladder and is the commit whose whole CI run decides.

Each drawn cell signs off extracted in its own configuration (signoff/lobmix_mixer.toml and
signoff/lobmix_lobuf.toml), with the other blocks as schematics. Their last whole runs ended
SIGNOFF PASS before the branches were merged: the mixer core at 25.76 to 26.77 dB (commit
d880a1b, area 3,723 um2, 287 fF of wiring) and the LO buffer at 25.87 to 27.14 dB (commit
9260062, area 37,329 um2, 1,520 fF). After the merge, the tank was retuned to the extracted
core and the wiring estimates changed, so they have not been run whole again.

With both drawn cells extracted in lobmix.toml, one whole run (a fresh clone of commit
3669061, which has the same circuits, on a machine loaded by other runs) measured these rows
before flatness, p1db and beat reached their 30-minute limit. The extracted cells make each
run about five times slower, which is why lobmix.toml keeps them as schematics for now (open,
on signoff/pending):

| Row | Limit | Worst, both drawn cells extracted | Where | Range over corners |
|---|---|---|---|---|
| conversion_gain_high | at least 22 dB | 25.6 dB | ff_hot hirange=1 | 25.6 to 26.9 |
| conversion_gain_low | 5 to 11 dB | 8.87 dB | ss_cold hirange=0 | 7.44 to 8.87 |
| if_bandwidth | at least 10 MHz | 15.2 MHz | ss_cold hirange=1 | 15.2 to 43.3 |
| offset_sigma_high | at most 20 mV | 14.6 mV | tt hirange=1, sigma of 30 samples | 14.6 |
| supply_current | at most 14 mA | 8.61 mA | tt hirange=1 | 8.61 |
| noise_figure | at most 15 dB | 14.0 dB | ff_hot hirange=1 | 13.6 to 14.0 |
| if_loop_stability | at least 45 deg | 54.9 deg | ff_hot hirange=0 | 54.9 to 79.5 |
| cmfb_stability | at least 45 deg | 58.9 deg | ss_cold hirange=1 | 58.9 to 91.8 |
| bleed_loop_stability | at least 45 deg | 74.4 deg | tt hirange=1 | 74.4 to 86.6 |
| startup | at most 10 us | 4.72 us | ss_cold ramp_us=1 | 1.75 to 4.72 |
| gm_headroom | at least 0.1 V | 0.129 V | ss_cold | 0.129 to 0.248 |
| switch_headroom | at least 0 V | 0.0523 V | ff_hot | 0.0523 to 0.136 |
| bleed_headroom | at least 0.05 V | 0.322 V | ff_hot | 0.322 to 0.443 |
| if_input_headroom | at least 0.05 V | 0.0926 V | ff_hot | 0.0926 to 0.0983 |
| switch_current | at least 0.15 mA | 0.222 mA | ss_cold | 0.222 to 0.276 |
| range_switch_drive | at least 0.15 V | 0.321 V | ss_cold | 0.321 to 0.624 |
| lo_swing_loop_stability | at least 45 deg | 73.3 deg | ff_hot hirange=0 | 73.3 to 77.8 |
| lo_level_loop_stability | at least 45 deg | 62.6 deg | ff_hot hirange=1 | 62.6 to 90.1 |
| replica_loop_stability | at least 45 deg | 140.8 deg | tt hirange=1 | 140.8 to 142.9 |
| lo_rise | at most 45 ps | 43.5 ps | ss_cold | 35.2 to 43.5 |
| lo_fall | at most 45 ps | 27.5 ps | ss_cold | 25.4 to 27.5 |

The drawn mixer core has a systematic offset of 7.8 mV at tt without mismatch, from the
uneven coupling of its LO tracks (open, on signoff/pending).

Records outside CI:

| Record | Command | Result |
|---|---|---|
| offset sigma over 200 samples, tt, both cells extracted | `make offset200` on commit 628b26c | 13.70 mV (mean 9.5 mV) |
| one rppd's noise against 4kTR | `make rnoise` | 1.000 at tt |
| crossings: headroom, stab and startup at ss, 85 C, 1.14 V; ff, -20 C, 1.26 V; ss devices with bcs passives at -20 C | `make crossings` on commit 9529261 | every row met; least margins: gm_headroom 0.115 V (ss, bcs, -20 C), switch_headroom 64 mV (ff, -20 C), if_input_headroom 55 mV (ss, 85 C); least phase margin 53.6 deg (if_loop_stability, ff, -20 C, low range); startup at most 4.17 us |
| crossing ff devices with wcs passives at 1.26 V, 85 C | same run, stopped during its stab bench | headroom rows met (switch_headroom 36 mV the least); stab and startup not run |

The first cut's CI took 124 CPU-minutes. Here a 60 ns transient of the channel takes about
36 s of CPU at tt with the 10 ps step limit (46 s at 2 ps), and about 2.9 CPU-minutes with
both drawn cells extracted. The CPU time of a whole CI run of the current commit has not been
measured on an idle machine.

## Layout

The mixer core and the LO buffer are drawn by short Magic Tcl scripts in layout/ from the
kit's device generators; `make layouts` writes build/gds/CELL.gds. In the mixer core the
switch quad is a two-row common centroid with dummies (D M3 M4 M5 M6 D over D M6 M5 M4 M3 D),
the Gm pair is interdigitated, RL and the bleed halves are interleaved with dummies, the LO
enters the quad from one side, and the X and M wiring of the two halves are mirror images.
In the LO buffer the pair is drawn in ABBA units and R_LO is interleaved with end dummies.
signoff checks DRC with the kit's KLayout deck, LVS with Magic and Netgen, and extracts
capacitance.

| Cell | Size | Extracted wiring |
|---|---|---|
| lobmix_mixer | 60.4 x 61.6 um | 287 fF in all; X nodes 44 to 46 fF, LO 17 fF |
| lobmix_lobuf | 488.6 x 76.4 um | 1,520 fF in all; LO outputs 38 and 42 fF |

![mixer core](doc/lobmix_mixer_layout.png)

![LO buffer](doc/lobmix_lobuf_layout.png)

## Benches

| Bench | Method | Figures |
|---|---|---|
| cg | three 60 ns transients at RF = LO with RF phases 0/120/240 degrees, output averaged over the last 20 LO periods; the held-LO .ac from 10 kHz to 2 MHz carries the zero-IF gain to the 2 MHz IF | cg_db, idd_ma, settle_pct |
| flatness | the zero-IF gain at 5.725, 5.8 and 5.875 GHz, high range | ripple_db, settle_pct |
| ifbw | .ac from the pins to the output, switches held at one LO phase | bw_mhz |
| p1db | the zero-IF gain over 10, 60, 90, 120, 160, 220 and 300 mV at the source, low range | p1db_mv, settle_pct |
| offset | LO running, RF source at zero, 30 mismatch samples at tt | offset_mv |
| beat | LO chirped 5.725 to 5.875 GHz in 600 ns, echo delayed 8 ns, 2 mV; fit of dc, cos and sin at 2 MHz over the last 500 ns | gain_db |
| stab | Middlebrook double injection at the break of each loop (IF halves, CMFB, bleed servo, LO swing, LO high level, Gm replica), both ranges, with and without 2 pF per output | pm_*_deg |
| startup | supply ramped from 0 V in 1 and 100 us, LO and RF idle; reference is the operating point of the working channel at the same corner | ready_us |
| headroom | three 60 ns transients at 60 mV in the low range, RF phases 0/120/240 degrees (the least margin over the LO cycle and the phases), and the high range's operating point; the Gm pair, switches and bleed halves are read from probe devices of their schematic sizes (benches/probes.inc) driven at the channel's net voltages, the IF opamps by name in both ranges | margins, switch current, range switch drive, settle_pct |
| lo | 2 ns of the channel with the LO running, high range: 10-90 % rise and fall at the switch gates, the lowest gate common mode around a crossing, the LO pin edge | rise_ps, fall_ps, dip_mv, crossing_cm_mv, pin_edge_ps |
| rnoise | .noise of one rppd of the gate-bias size at 2 MHz, against 4kTR at the corner's temperature (`make rnoise` at tt) | ratio_4ktr |
| nf | the cg method for the conversion gain; RF side (source, Gm pair, gate bias, bleed halves, tank) by held-LO .noise at 5.8 GHz at X+/X-, both sidebands; switch, load and IF side by .noise at 2 MHz with the LO frozen at 16 instants of one period, averaged; the rnoise bench holds the kit's rppd to 4kTR at each corner. High range | nf_ssb_db (an estimate), rf_side_units, if_side_units |

Sources are 50 Ohm per side with real edges (25 ps LO edges), RF is coupled through 20 pF
in transients, and the output is loaded with 10 kOhm and 2 pF differential. Every bench fails
when ngspice falls back to a transient operating point, and every transient bench that starts
from its operating point (all but startup, which starts from 0 V) fails when an RF gate is
more than 1 mV off V_GRF at t = 0. Every zero-IF gain is also taken over the 20 LO periods
before its window, and fails when the two differ by more than 1 % (printed as settle_pct).
The figures are computed by lobmix/post.py with the
functions of lobmix/measure.py; both have tests in tests/.

Two planted faults: tests/faults/miller_to_mirror.patch returns the IF opamp's Miller
capacitor to the mirror node, and the row if_loop_stability must then fail;
tests/faults/quad_column_wrong_phase.patch takes one column of the drawn quad to the wrong LO
phase, and LVS of lobmix_mixer must then fail. signoff plants each in a copy.

Benches that a configuration runs on a drawn cell simulate signoff's extraction of it. Routes
between cells keep their estimates in lobmix_core; a drawn cell simulated as a schematic
carries its own extracted wiring as an estimate (spice/wires_*.spice).

## Documents

- doc/design_review.rst: the review of the plan, with the test or run that covers each case.
- doc/design_notes.rst: design failures met so far, with their causes and fixes.
- doc/lobmix_mixer_layout.png and doc/lobmix_lobuf_layout.png: pictures of the drawn cells,
  generated from build/gds/CELL.gds by `$PYTHON_EXE tools/layout_png.py build/gds/CELL.gds doc/CELL_layout.png`.
