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
Magic, and every row is signed off with both of them extracted. A small sequencer in
SystemVerilog, lobmix_seq, moves the range only in the gaps between chirps, and a Python
model of the channel is held to the transistors at every corner. doc/datasheet.rst is the
datasheet.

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
| lobmix_servo | cells/lobmix_servo.sch | bleed servo: senses the M+/M- common mode through NMOS followers into a PMOS-input OTA, drives the bleed gate through a mirror |
| lobmix_ind | spice/lobmix_ind.spice | lumped centre-tapped inductor, Q = 10, split tap with Cmid |
| lobmix_ifhalf | cells/lobmix_ifhalf.sch, layout/lobmix_ifhalf.tcl | two-stage Miller opamp, Rf, Rin_a, switched Rin_b |
| lobmix_cmfb | cells/lobmix_cmfb.sch, layout/lobmix_cmfb.tcl | output CM sense and amplifier driving both halves |
| lobmix_rangebuf | cells/lobmix_rangebuf.sch | two inverters |
| lobmix_ifamp, lobmix_core, lobmix | spice/ | levels above the leaf cells, estimates of the routes between cells |
| lobmix_inner_wires | spice/wires_*.spice | empty with both drawn cells extracted; in the analog configuration of one drawn cell, the other cell's extracted wiring as an estimate |
| lobmix_seq | rtl/lobmix_seq.sv | range sequencer (50 MHz): request synchroniser, changes at a rising chirp_gap, ready after 64 cycles and at least 640 after reset |
| model | lobmix/model.py, lobmix/model_bench.py, benches/model/ | the channel as equations, with parameters from block simulations at the same corner |

## Results

Figures from `signoff run signoff/lobmix.toml` on commit 72e7e24 (run B, 2026-12-22), at the
corners tt, ss_cold (ss, 1.14 V, -20 C, wcs passives) and ff_hot (ff, 1.26 V, 85 C, bcs passives), except
where a row names another run. Both drawn cells are extracted in every row. In
signoff/lobmix.toml their netlists are Magic's with the parallel fingers merged
(tools/merge_fingers.py); the LO edge rows run on Magic's own netlists in
signoff/lobmix_fingers.toml, because the kit's model gives a merged device less gate
capacitance. The other five cells are schematics, which is why signoff prints "met on the
schematic". Model figures come from lobmix/model.py with its parameters from block
simulations at the same corner. doc/datasheet.rst gives the same figures as minimum,
typical and maximum.

The specification's rows (signoff/lobmix.toml). Every row and every planted fault passed in
run B; its verdict was still FAIL, because signoff/pending listed model_agreement, which
was met, and signoff fails a pending row under which nothing fails. The list is now empty.

| Row | Limit | Worst | Where | Range over corners | Source |
|---|---|---|---|---|---|
| conversion_gain_high | at least 22 dB | 25.64 dB | ff_hot hirange=1 | 25.64 to 26.91 | extracted |
| conversion_gain_low | 5 to 11 dB | 8.87 dB | ss_cold hirange=0 | 7.47 to 8.87 | extracted |
| gain_flatness | at most 1 dB | 0.078 dB | ff_hot hirange=1 | 0.074 to 0.078 | extracted |
| if_bandwidth | at least 10 MHz | 15.6 MHz | ss_cold hirange=1 | 15.6 to 44.0 | extracted |
| compression_low | at least 60 mV | 147.6 mV | ss_cold hirange=0 | 147.6 to 165.6 | extracted |
| offset_sigma_high | at most 20 mV | 14.50 mV | tt hirange=1, sigma of 30 samples | 14.50 | extracted |
| supply_current | at most 14 mA | 8.62 mA | tt hirange=1 | 8.62 | extracted |
| beat_typical | at least 22 dB | 26.34 dB | tt | 26.34 | extracted |
| beat_corners | at least 22 dB | 25.66 dB | ff_hot | 25.66 to 26.96 | extracted |
| if_loop_stability | at least 45 deg | 52.6 deg | ff_hot hirange=0 | 52.6 to 78.1 | extracted |
| cmfb_stability | at least 45 deg | 59.8 deg | ss_cold hirange=1 | 59.8 to 92.6 | extracted |
| bleed_loop_stability | at least 45 deg | 64.1 deg | ff_hot hirange=1 | 64.1 to 72.5 | extracted |
| startup | at most 10 us | 4.98 us | ss_cold ramp_us=1 | 1.76 to 4.98 | extracted |
| noise_figure (stretch, estimate) | at most 15 dB | 13.72 dB | ff_hot hirange=1 | 13.33 to 13.72 | extracted |
| flicker_corner (stretch) | at most 200 kHz | 149.7 kHz | ff_hot | 142.3 to 149.7 | model |
| model_agreement | at most 1 dB | 0.65 dB | ff_hot | 0.43 to 0.65 | model against extracted |
| seq_bench | 0 | 0 failures in 169,576 checks | | | RTL |
| seq_reset | 0 | 0 unknown outputs in 2,451 checks | | | RTL |
| seq_routing | 0 | 0 violations | | | stock OpenROAD flow |
| seq_setup_slack | at least 0 ns | 13.96 ns | slow | 13.96 (slow), 15.04 (fast) | stock OpenROAD flow |
| seq_hold_slack | at least 0 ns | 0.068 ns | fast | 0.068 (fast), 0.230 (slow) | stock OpenROAD flow |

The project's own rows hold the margins of the DC plan, the loops that the specification's
rows do not name, the LO edges, the range step with the sequencer in the loop, the model's own
estimates and the kit check behind the noise figure:

| Row | Limit | Worst | Where | Range over corners |
|---|---|---|---|---|
| gm_headroom | at least 0.1 V | 0.131 V | ss_cold | 0.131 to 0.245 |
| switch_headroom | at least 0 V | 0.037 V | ff_hot | 0.037 to 0.131 |
| bleed_headroom | at least 0.05 V | 0.324 V | ff_hot | 0.324 to 0.435 |
| if_input_headroom | at least 0.05 V | 0.094 V | ss_cold | 0.094 to 0.099 |
| servo_headroom | at least 0.05 V | 0.130 V | ff_hot | 0.130 to 0.175 |
| switch_current | at least 0.15 mA | 0.218 mA | ss_cold | 0.218 to 0.287 |
| range_switch_drive | at least 0.15 V | 0.328 V | ss_cold | 0.328 to 0.613 |
| range_step_settling | at most 1.28 us | 0.14 us | ss_cold | 0.08 to 0.14 |
| resistor_noise | 0.97 to 1.03 | 1.000 | tt | 1.000 |
| lo_swing_loop_stability | at least 45 deg | 75.0 deg | ff_hot hirange=0 | 75.0 to 79.3 |
| lo_level_loop_stability | at least 45 deg | 59.1 deg | ff_hot hirange=1 | 59.1 to 89.9 |
| replica_loop_stability | at least 45 deg | 141.4 deg | tt hirange=1 | 141.4 to 143.5 |
| model_compression (model) | at least 60 mV | 132.9 mV | ss_cold | 132.9 to 174.0 |
| model_offset (model) | at most 20 mV | 13.71 mV | ss_cold | 13.16 to 13.71 |
| model_noise (model, stretch) | at most 15 dB | 13.20 dB | ff_hot | 13.03 to 13.20 |
| lo_rise (lobmix_fingers) | at most 45 ps | 43.6 ps | ss_cold | 35.4 to 43.6 |
| lo_fall (lobmix_fingers) | at most 45 ps | 27.7 ps | ss_cold | 25.6 to 27.7 |
| lo_dip (lobmix_fingers) | at most 30 mV | 0.55 mV | ss_cold | 0.47 to 0.55 |

The lo rows are from `signoff run signoff/lobmix_fingers.toml` on the same commit.
The noise figure is an estimate from .noise at frozen LO phases, because ngspice has no
periodic noise analysis. The offset row is a sigma about the mean; without mismatch the
channel gives -0.08 mV at tt. The LO rise at ss_cold keeps 1.4 ps of its limit on Magic's
netlists, against 36.9 ps on the merged ones. The model agrees with the transistors within
0.65 dB at every corner; its own offset estimate (13.2 to 13.7 mV) sits below the offset
bench's 14.5 mV, and its compression (132.9 to 174.0 mV) brackets the transistors' 147.6 to
165.6 mV.

Each drawn cell also signs off alone in its analog configuration, with the other blocks as
schematics and the other drawn cell's extracted wiring as an estimate (same commit):

| Configuration | Cell area | Extracted wiring | conversion_gain_high over corners | Verdict |
|---|---|---|---|---|
| signoff/lobmix_mixer.toml | 3,820 um2 | 298 fF | 25.67 to 26.91 dB | SIGNOFF PASS |
| signoff/lobmix_lobuf.toml | 37,329 um2 | 1,520 fF | 25.67 to 26.92 dB | SIGNOFF PASS |
| signoff/lobmix_fingers.toml | both cells | | lo rows above | SIGNOFF PASS |

Records outside CI:

| Record | Command | Result |
|---|---|---|
| offset sigma over 200 samples at tt, merged netlists as in CI | `make offset200` on commit ab23e26, before the IF mirror change | 15.36 mV |
| offset sigma over 200 samples at tt, Magic's netlists (one mismatch draw per quad finger) | `make offset200` on commit f5754b2, before the IF mirror change | 13.38 mV |
| one rppd's noise against 4kTR | `make rnoise` | 1.000 at tt |
| crossings: headroom, stab and startup at ss, 85 C, 1.14 V; ff, -20 C, 1.26 V; ss devices with bcs passives at -20 C; ff devices with wcs passives at 85 C, 1.26 V | `make crossings` on the circuits of commit 72e7e24 | every row met; least margins: if_input_headroom 50.7 mV (ss, 85 C), switch_headroom 21 mV (ff, wcs, 85 C), gm_headroom 0.115 V (ss, bcs, -20 C), servo_headroom 113 mV (ss, 85 C); least phase margin 51.2 deg (if_loop_stability, ff, -20 C, low range); startup at most 4.16 us |
| the model's compression curve, gain from 10 kHz to 100 MHz and output noise from 100 Hz to 10 MHz at three corners | `make model-records` on commit 72e7e24 | records/lobmix_model_curves.txt |

Run B of lobmix.toml took 108.5 CPU-minutes (107.4 user, 1.1 system) and 20 minutes of wall
time with six jobs on an 8-core machine, and the three analog configurations 17.9
CPU-minutes. On a 2-core machine the whole CI is about 63 minutes of simulation,
inside CI's 120-minute limit.

## Running it

The project needs the machine's EDA installation: `signoff` (the project's sign-off
command; its last line is the verdict, and only SIGNOFF PASS is signed off), ngspice 45 with
OSDI and d_cosim, xschem, Magic, KLayout and the EDA Python with KLayout's module
(`$PYTHON_EXE`), Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, and the ihp-sg13g2 kit under `$PDK_ROOT`. tools/setup checks them. Make and
Python's venv come from Debian's packages and numpy, pytest and matplotlib from PyPI; the
Makefile installs them when they are missing (make itself comes with `apt-get install make`).
On a fresh machine:

| Command | What it does |
|---|---|
| `make channel` | the main job: netlists the cells and runs the channel at the typical corner, printing its conversion gain (`cg`) and its FMCW beat (`beat`) |
| `make test` | netlists the cells, draws the two layouts, extracts them with `signoff extract` and merges their parallel fingers, compiles lobmix_seq for d_cosim, runs `signoff run` whole on every configuration in signoff/, then the project's tests (pytest) |

`.ci/run` prints the open items and calls `make test`. The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending, which holds every unmet row and every part not built yet.

While designing, `signoff sim signoff/lobmix.toml BENCH --corner tt` runs one bench at one
corner and leaves its deck, log and data under build/signoff.


## Layout

The mixer core and the LO buffer are drawn by short Magic Tcl scripts in layout/ from the
kit's device generators; `make layouts` writes build/gds/CELL.gds. In the mixer core the
switch quad is a two-row common centroid with dummies (D M3 M4 M5 M6 D over D M6 M5 M4 M3 D),
the Gm pair is interdigitated, RL and the bleed halves are interleaved with dummies, the LO
enters the quad from one side between two VSS shield tracks, and the X and M wiring of the
two halves are mirror images.
In the LO buffer the pair is drawn in ABBA units and R_LO is interleaved with end dummies.
signoff checks DRC with the kit's KLayout deck, LVS with Magic and Netgen, and extracts
capacitance.

| Cell | Size | Extracted wiring |
|---|---|---|
| lobmix_mixer | 60.4 x 63.2 um | 298 fF in all; X nodes 45 to 47 fF, LO 19 fF |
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
| headroom | three 60 ns transients at 60 mV in the low range, RF phases 0/120/240 degrees (the least margin over the LO cycle and the phases), and the high range's operating point; the Gm pair, switches, bleed halves and servo devices are read from probe devices of their schematic sizes (benches/probes.inc) driven at the channel's net voltages, the IF opamps by name in both ranges | margins, switch current, range switch drive, servo error, settle_pct |
| lo | (signoff/lobmix_fingers.toml) 2 ns of the channel with the LO running, high range: 10-90 % rise and fall at the switch gates, the lowest gate common mode around a crossing, the LO pin edge | rise_ps, fall_ps, dip_mv, crossing_cm_mv, pin_edge_ps |
| rnoise | .noise of one rppd of the gate-bias size at 2 MHz, against 4kTR at the corner's temperature (`make rnoise` at tt) | ratio_4ktr |
| nf | the cg method for the conversion gain; RF side (source, Gm pair, gate bias, bleed halves, tank) by held-LO .noise at 5.8 GHz at X+/X-, both sidebands; switch, load and IF side by .noise at 2 MHz with the LO frozen at 16 instants of one period, averaged; the rnoise bench holds the kit's rppd to 4kTR at each corner. High range | nf_ssb_db (an estimate), rf_side_units, if_side_units |
| rangestep | the channel with lobmix_seq in the loop (Icarus through ngspice's d_cosim), LO held, a 2 MHz tone of 5 mV at the pins; the request is raised from power-up, dropped and raised again, and each change is applied at a rising chirp_gap; 21.6 us | settle_us (tone amplitude and output CM within 1 % of their final values), ready_*_us |
| model | (command) block decks of benches/model/ feed lobmix/model.py; then the channel's own three-phase gain, high range | cg_error_db, flicker_corner_khz, the model's parameters |
| model_figures | (command) the block decks alone | the model's p1db_mv, offset_sigma_mv, nf_ssb_db |
| seq_sim | (command, no corners) `make seq_sim`: the self-checking testbench against a cycle model, 16 directed cases and four seeded random runs of 40,000 cycles, and the Icarus reset test | failures, unknown_outputs |
| seq_flow | (command, no corners) `make seq_flow`: the stock OpenROAD-flow-scripts flow for ihp-sg13g2 with CORNERS = slow fast and a 5 % derate, then timing of the routed block at both corners | violations, setup_slack_ns, hold_slack_ns |

Sources are 50 Ohm per side with real edges (25 ps LO edges), RF is coupled through 20 pF
in transients, and the output is loaded with 10 kOhm and 2 pF differential. Every bench fails
when ngspice falls back to a transient operating point, and every transient bench that starts
from its operating point (all but startup, which starts from 0 V) fails when an RF gate is
more than 1 mV off V_GRF at t = 0. Every zero-IF gain is also taken over the 20 LO periods
before its window, and fails when the two differ by more than 1 % (printed as settle_pct).
Transients use the trapezoidal method at reltol 2e-4 with a 10 ps step limit (2 ps in the
headroom bench); the design notes give the runs against gear at 1e-4 and against 2 ps. The
figures are computed by lobmix/post.py with the functions of lobmix/measure.py; both have
tests in tests/.

Four planted faults, each a patch that signoff applies to a copy:

| Patch | Slip | Row that must fail |
|---|---|---|
| tests/faults/miller_to_mirror.patch | the IF opamp's Miller capacitor returned to the mirror node | if_loop_stability |
| tests/faults/input_pair_default_length.patch | the IF opamp's input pair left at the symbol's default length of 0.13 um | model_offset |
| tests/faults/quad_column_wrong_phase.patch | one column of the drawn quad on the wrong LO phase | LVS of lobmix_mixer |
| tests/faults/seq_load_once.patch | lobmix_seq loads the request once after reset instead of following it | seq_bench |

Routes between cells keep their estimates in lobmix_core. lobmix.toml simulates the merged
netlists that `make extracted` writes to build/merged (a test compares their devices with the
schematics'); lobmix_fingers.toml and the two analog configurations simulate signoff's own
extraction. In an analog configuration the drawn cell that is not extracted carries its
extracted wiring as an estimate (spice/wires_*_drawn.spice).

## Documents

- doc/datasheet.rst: the datasheet, with its curves made by tools/datasheet_plots.py (`make plots`).
- doc/sequencer.rst: lobmix_seq, its timing rules, testbench and flow.
- doc/design_review.rst: the review of the plan, with the test or run that covers each case.
- doc/design_notes.rst: design failures met, with their causes and fixes, and the model.
- records/ and crossings/: configurations for the records outside CI (`make offset200`,
  `make crossings`, `make model-records`); records/lobmix_model_curves.txt is written by
  `make model-records`.
- doc/lobmix_mixer_layout.png and doc/lobmix_lobuf_layout.png: pictures of the drawn cells,
  generated from build/gds/CELL.gds by `$PYTHON_EXE tools/layout_png.py build/gds/CELL.gds doc/CELL_layout.png`.
