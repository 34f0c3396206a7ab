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
resistive-feedback IF amplifier with CMFB. Four leaf cells are drawn in Magic (the mixer core,
the LO buffer, the IF amplifier half and the CMFB), and every row of signoff/lobmix.toml runs
with all four extracted. CI's extraction is capacitance only; the resistance record
(`make rc-record`, records/lobmix_rc.txt) reruns the LO and gain benches with the wiring's
resistance. A small sequencer in SystemVerilog, lobmix_seq, moves the range only in the gaps
between chirps, and a Python model of the channel is held to the transistors at every corner.
doc/datasheet.rst is the datasheet.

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
| lobmix_lobuf | cells/lobmix_lobuf.sch, layout/lobmix_lobuf.tcl | CML pair, R_LO, replica loop holding the swing at VDD/3, common PMOS load set from a switch replica; replica sinks below LO-gated copies of the pair, so they sit at the tail's Vds |
| lobmix_mixer | cells/lobmix_mixer.sch, layout/lobmix_mixer.tcl | the RF core: Gm pair with gate bias, switch quad, RL and Cpole, two bleed halves |
| lobmix_servo | cells/lobmix_servo.sch | bleed servo: senses the M+/M- common mode through NMOS followers into a PMOS-input OTA, drives the bleed gate through a mirror |
| lobmix_ind | spice/lobmix_ind.spice | lumped centre-tapped inductor, Q = 10, split tap with Cmid |
| lobmix_ifhalf | cells/lobmix_ifhalf.sch, layout/lobmix_ifhalf.tcl | two-stage Miller opamp, Rf, Rin_a, switched Rin_b |
| lobmix_cmfb | cells/lobmix_cmfb.sch, layout/lobmix_cmfb.tcl | output CM sense and amplifier driving both halves |
| lobmix_rangebuf | cells/lobmix_rangebuf.sch | two inverters |
| lobmix_ifamp, lobmix_core, lobmix | spice/ | levels above the leaf cells, estimates of the routes between cells |
| lobmix_inner_wires | spice/wires_drawn.spice, build/wires/ | empty with both core cells extracted; where the mixer core or the LO buffer is a schematic, its extracted wiring as an estimate, written by `make wires` from the extraction (tools/wire_totals.py) |
| lobmix_seq | rtl/lobmix_seq.sv | range sequencer (50 MHz): request synchroniser, changes at a rising chirp_gap, ready after 64 cycles and at least 640 after reset |
| model | lobmix/model.py, lobmix/model_bench.py, benches/model/ | the channel as equations, with parameters from block simulations at the same corner |

## Results

Figures from the CI run of commit 8703e7d (run C: `bash .ci/run` on a fresh clone with an empty
HOME, 2026-12-22), at the corners tt, ss_cold (ss, 1.14 V, -20 C, wcs passives) and ff_hot (ff,
1.26 V, 85 C, bcs passives), except where a row names another configuration. Four drawn cells
are extracted in every row of signoff/lobmix.toml: the mixer core, the LO buffer, the IF half
and the CMFB. Their netlists are Magic's with the parallel fingers merged
(tools/merge_fingers.py); the LO edge rows run on Magic's own netlists in
signoff/lobmix_fingers.toml, because the kit's model gives a merged device less gate
capacitance. The bias cell, the servo and the range buffer are schematics, which is why
signoff prints "met on the schematic". CI's extraction is capacitance only. Model figures
come from lobmix/model.py with its parameters from block simulations at the same corner.
doc/datasheet.rst gives the same figures as minimum, typical and maximum.

The specification's rows (signoff/lobmix.toml). Every one of them and every planted fault
passed in run C. The verdict of lobmix.toml was SIGNOFF OPEN, because the project row
lobuf_headroom misses its bar and is listed in signoff/pending; the five other configurations
ended SIGNOFF PASS.

| Row | Limit | Worst | Where | Range over corners | Source |
|---|---|---|---|---|---|
| conversion_gain_high | at least 22 dB | 25.32 dB | ff_hot hirange=1 | 25.32 to 26.89 | extracted |
| conversion_gain_low | 5 to 11 dB | 7.07 dB | ff_hot hirange=0 | 7.07 to 8.75 | extracted |
| gain_flatness | at most 1 dB | 0.060 dB | tt hirange=1 | 0.059 to 0.060 | extracted |
| if_bandwidth | at least 10 MHz | 15.9 MHz | ss_cold hirange=1 | 15.9 to 44.2 | extracted |
| compression_low | at least 60 mV | 147.5 mV | ss_cold hirange=0 | 147.5 to 177.4 | extracted |
| offset_sigma_high | at most 20 mV | 15.36 mV | tt hirange=1, sigma of 30 samples | 15.36 | extracted |
| supply_current | at most 14 mA | 8.68 mA | tt hirange=1 | 8.68 | extracted |
| beat_typical | at least 22 dB | 26.14 dB | tt | 26.14 | extracted |
| beat_corners | at least 22 dB | 25.31 dB | ff_hot | 25.31 to 26.93 | extracted |
| if_loop_stability | at least 45 deg | 49.9 deg | ff_hot hirange=0 | 49.9 to 77.4 | extracted |
| cmfb_stability | at least 45 deg | 54.6 deg | ss_cold hirange=1 | 54.6 to 77.7 | extracted |
| bleed_loop_stability | at least 45 deg | 63.9 deg | ff_hot hirange=1 | 63.9 to 72.7 | extracted |
| startup | at most 10 us | 5.09 us | ss_cold ramp_us=1 | 1.72 to 5.09 | extracted |
| noise_figure (stretch, estimate) | at most 15 dB | 14.06 dB | ff_hot hirange=1 | 13.40 to 14.06 | extracted |
| flicker_corner (stretch) | at most 200 kHz | 152.6 kHz | ff_hot | 146.2 to 152.6 | model |
| model_agreement | at most 1 dB | 0.64 dB | ff_hot | 0.46 to 0.64 | model against extracted |
| seq_bench | 0 | 0 failures | | | RTL |
| seq_reset | 0 | 0 unknown outputs | | | RTL |
| seq_routing | 0 | 0 violations | | | stock OpenROAD flow |
| seq_setup_slack | at least 0 ns | 13.96 ns | slow | | stock OpenROAD flow |
| seq_hold_slack | at least 0 ns | 0.068 ns | fast | | stock OpenROAD flow |

The project's own rows hold the margins of the DC plan, the loops that the specification's
rows do not name, the LO buffer's levels and devices, the common-mode loop, the LO edges, the
range step with the sequencer in the loop, the model's own estimates and the kit check behind
the noise figure:

| Row | Limit | Worst | Where | Range over corners |
|---|---|---|---|---|
| gm_headroom | at least 0.1 V | 0.109 V | ss_cold | 0.109 to 0.127 |
| switch_headroom | at least 0 V | 0.162 V | ss_cold | 0.162 to 0.169 |
| bleed_headroom | at least 0.05 V | 0.464 V | ss_cold | 0.464 to 0.469 |
| if_input_headroom | at least 0.05 V | 0.094 V | ss_cold | 0.094 to 0.101 |
| cmfb_headroom | at least 0.05 V | 0.063 V | ff_hot | 0.063 to 0.133 |
| servo_headroom | at least 0.05 V | 0.130 V | ff_hot | 0.130 to 0.175 |
| lobuf_headroom (unmet, in signoff/pending) | at least 0.05 V | 0.040 V | ff_hot | 0.040 to 0.053 |
| lobuf_load_region | 0 samples | 0 | | 0 |
| switch_current | at least 0.15 mA | 0.217 mA | ss_cold | 0.217 to 0.287 |
| range_switch_drive | at least 0.15 V | 0.328 V | ss_cold | 0.328 to 0.613 |
| cm_loop_gain | at least 20 dB | 26.4 dB | ff_hot hirange=0 | 26.4 to 40.8 |
| output_cm_error | at most 15 mV | 11.9 mV | ss_cold hirange=1 | 1.6 to 11.9 |
| lo_level_error | at most 20 mV | 16.3 mV | ff_hot | 0.5 to 16.3 |
| x_node_error | at most 20 mV | 15.6 mV | ss_cold | 7.2 to 15.6 |
| range_step_settling | at most 1.28 us | 0.15 us | ss_cold | 0.11 to 0.15 |
| resistor_noise | 0.97 to 1.03 | 1.000 | tt | 1.000 |
| lo_swing_loop_stability | at least 45 deg | 66.6 deg | ff_hot hirange=0 | 66.6 to 70.6 |
| lo_level_loop_stability | at least 45 deg | 53.9 deg | ff_hot hirange=1 | 53.9 to 94.6 |
| replica_loop_stability | at least 45 deg | 140.8 deg | tt hirange=1 | 140.8 to 143.5 |
| model_compression (model) | at least 60 mV | 133.1 mV | ss_cold | 133.1 to 185.9 |
| model_offset (model) | at most 20 mV | 14.10 mV | ss_cold | 13.17 to 14.10 |
| model_noise (model, stretch) | at most 15 dB | 13.54 dB | ff_hot | 13.12 to 13.54 |
| lo_rise (lobmix_fingers) | at most 45 ps | 41.5 ps | ss_cold | 32.6 to 41.5 |
| lo_fall (lobmix_fingers) | at most 45 ps | 29.3 ps | ss_cold | 25.7 to 29.3 |
| lo_dip (lobmix_fingers) | at most 30 mV | 2.0 mV | tt | 0.8 to 2.0 |

The noise figure is an estimate from .noise at frozen LO phases, because ngspice has no
periodic noise analysis. The offset row is a sigma about the mean. lo_level_error is the LO
high level at the switch gates against the level loop's replica node, and x_node_error V(X)
against the loop's target, both with the LO held in the high range. The LO rise at ss_cold
keeps 3.5 ps of its limit, short of the 5 ps that the LO buffer's budget asks for; that, the
buffer's LO wiring, its current and the 30-sample offset above 14.50 mV are open in
signoff/pending.

Each drawn cell also signs off alone in its analog configuration, with the other blocks as
schematics and the other core cell's extracted wiring as an estimate (run C):

| Configuration | Cell | Size | Extracted wiring | Row over corners | Verdict |
|---|---|---|---|---|---|
| signoff/lobmix_mixer.toml | lobmix_mixer | 60.4 x 71.0 um, 4,291 um2 | 319 fF | conversion_gain_high 25.24 to 26.81 dB | SIGNOFF PASS |
| signoff/lobmix_lobuf.toml | lobmix_lobuf | 137.0 x 68.2 um, 9,339 um2 | 1,045 fF | conversion_gain_high 25.25 to 26.81 dB | SIGNOFF PASS |
| signoff/lobmix_ifhalf.toml | lobmix_ifhalf | 151.4 x 123.8 um, 18,749 um2 | 677 fF | if_loop_stability 48.3 to 76.9 deg | SIGNOFF PASS |
| signoff/lobmix_cmfb.toml | lobmix_cmfb | 112.6 x 124.3 um, 13,995 um2 | 382 fF | cmfb_stability 52.8 to 77.0 deg | SIGNOFF PASS |
| signoff/lobmix_fingers.toml | mixer and LO buffer | | | lo rows above | SIGNOFF PASS |

Wiring per LO phase (Magic's extraction, every capacitor on the net): logp 40.6 fF in the LO
buffer and 19.5 fF in the mixer core, logn 36.9 and 19.0 fF, with 0.57 fF to VSS and 0.52 fF
between the phases for the route between the facing pins.

Records outside CI:

| Record | Command | Result |
|---|---|---|
| offset sigma over 200 samples at tt | `make offset200` on commit 8703e7d | 15.86 mV on the merged netlists that CI runs; 13.89 mV on Magic's netlists of the mixer core and the LO buffer (one mismatch draw per finger) with the IF cells as schematics (451 CPU-minutes for both) |
| the drawn cells with wire resistance against capacitance only, lo and cg at ss_cold and ff_hot | `make rc-record` on commit 8703e7d (its ss_cold cg rerun alone, see the file) | records/lobmix_rc.txt: with resistance the LO high level rises 12 mV (ss_cold) and 40 mV (ff_hot), V(X) 8 and 32 mV, the gain falls 0.40 and 0.28 dB and the LO rise at ss_cold reaches 45.8 ps; over the record's 10 mV and 0.1 dB bounds, open in signoff/pending |
| crossings: headroom, stab and startup at ss, 85 C, 1.14 V; ff, -20 C, 1.26 V; ss devices with bcs passives at -20 C; ff devices with wcs passives at 85 C, 1.26 V | `make crossings` on commit 8703e7d | not every row met: gm_headroom 0.091 V (ss, 85 C) and 0.095 V (ss, bcs, -20 C); lobuf_headroom down to -0.042 V; the LO common load out of triode and lo_level_error 26.6 mV at ff, wcs, 85 C; output_cm_error 17.9 mV at ss, 85 C; no stab figure at ss, bcs, -20 C (a loop gain of 0.953 at its lowest frequency); startup at most 4.20 us. Listed in signoff/pending, table in the design notes |
| one rppd's noise against 4kTR | `make rnoise` | 1.000 at tt |
| the model's compression curve, gain from 10 kHz to 100 MHz and output noise from 100 Hz to 10 MHz at three corners | `make model-records` on commit 72e7e24, before the redrawn cells | records/lobmix_model_curves.txt |

Run C took 23.6 minutes of wall time on an 8-core machine and 160 CPU-minutes (158.0 user,
1.9 system) for the whole of .ci/run, builds and tests included, with every configuration
running side by side. That is above the 120 CPU-minutes that CI aims at (open in
signoff/pending); on a 2-core machine it is about 80 minutes, inside CI's 120-minute limit.
CPU time of each bench in run C, from tools/bench_cpu.py, which charges every process in a
bench's run folder to that bench:

| Configuration | Bench | Runs | CPU-minutes |
|---|---|---|---|
| lobmix | p1db | 3 | 24.4 |
| lobmix | offset | 30 | 19.4 |
| lobmix | flatness | 3 | 16.5 |
| lobmix | headroom | 3 | 16.1 |
| lobmix | beat | 3 | 15.5 |
| lobmix | cg | 6 | 14.5 |
| lobmix_ifhalf | stab | 6 | 8.7 |
| lobmix | model | 3 | 6.6 |
| lobmix | nf | 3 | 6.5 |
| lobmix_lobuf | cg | 3 | 5.6 |
| lobmix_mixer | cg | 3 | 5.0 |
| lobmix_cmfb | stab | 6 | 2.8 |
| lobmix | stab | 6 | 2.8 |
| lobmix | startup | 6 | 2.1 |
| lobmix | model_figures | 3 | 1.2 |
| lobmix_fingers | lo | 3 | 0.9 |
| lobmix | rangestep | 3 | 0.6 |
| lobmix | ifbw | 6 | 0.1 |
| all benches | | | 149.3 |

The planted faults, DRC, LVS, extraction, the sequencer's flow, the builds and pytest make up
the rest. With four cells extracted a 60 ns transient of the channel costs about 46 CPU-seconds
on an idle machine, against 31 with two. The rise was not split by cell; the extracted IF
halves and CMFB add 78 rppd units (each an OSDI instance) and about 890 wiring capacitors to
the channel.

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
| `make test` | netlists the cells, draws the four layouts, extracts them with `signoff extract` and merges their parallel fingers, writes the wire estimates, compiles lobmix_seq for d_cosim, runs `signoff run` whole on every configuration in signoff/ side by side (logs in build/logs, printed in turn, then the CPU time of each bench), then the project's tests (pytest) |

`.ci/run` prints the open items and calls `make test`. The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending, which holds every unmet row and every part not built yet.

While designing, `signoff sim signoff/lobmix.toml BENCH --corner tt` runs one bench at one
corner and leaves its deck, log and data under build/signoff. `make rc-record`,
`make offset200`, `make crossings` and `make model-records` make the records outside CI.


## Layout

Four cells are drawn by short Magic Tcl scripts in layout/ from the kit's device generators;
`make layouts` writes build/gds/CELL.gds. Devices are placed and strapped by hand, and every
strap is sized for its current at ff_hot within the kit's limits for eleven years at 105 C
(SG13G2 Process Specification, section 2.15); the design notes give a table of every strap
above 0.2 mA. signoff checks DRC with the kit's KLayout deck, LVS with Magic and Netgen, and
extracts capacitance only; `make rc-record` extracts the drawn core with resistance outside CI.

- lobmix_mixer: the switch quad is a two-row common centroid with dummies (D M3 M4 M5 M6 D
  over D M6 M5 M4 M3 D); the Gm pair, RL and the bleed halves are ABBA units with coinciding
  centroids and real shorted dummies; the LO enters on the east edge between VSS shields, away
  from RF on the west edge.
- lobmix_lobuf: the CML core (common load, bypass capacitor, R_LO, pair, tail) is one column
  on the west with straps of at most 15 um and via arrays; the LO outputs leave the west edge
  as an adjacent pair between VSS shields, facing the mixer's LO entry; the small-signal
  devices stand east of the core under the loop capacitors.
- lobmix_ifhalf: the input pair and the mirror are common centroid with dummies, Rf, Rin_a and
  Rin_b are interleaved units with dummies, and each Miller capacitor is drawn in units.
- lobmix_cmfb: its pair and mirror are common centroid, and the sense resistors interleaved.

| Cell | Size | Area | Extracted wiring |
|---|---|---|---|
| lobmix_mixer | 60.4 x 71.0 um | 4,291 um2 | 319 fF; logp 19.5, logn 19.0, xp 50.4, xn 49.8, mp 52.9, mn 53.3 fF |
| lobmix_lobuf | 137.0 x 68.2 um | 9,339 um2 | 1,045 fF; logp 40.4, logn 36.7 fF |
| lobmix_ifhalf | 151.4 x 123.8 um | 18,749 um2 | 677 fF |
| lobmix_cmfb | 112.6 x 124.3 um | 13,995 um2 | 382 fF |

Extracted wiring is the total of every capacitor in Magic's extraction of the cell (`make
extracted`, run on commit f029513), and a net's figure every capacitor on that net.

![mixer core](doc/lobmix_mixer_layout.png)

![LO buffer](doc/lobmix_lobuf_layout.png)

![IF amplifier half](doc/lobmix_ifhalf_layout.png)

![CMFB](doc/lobmix_cmfb_layout.png)

## Benches

| Bench | Method | Figures |
|---|---|---|
| cg | three 60 ns transients at RF = LO with RF phases 0/120/240 degrees, output averaged over the last 20 LO periods; the held-LO .ac from 10 kHz to 2 MHz carries the zero-IF gain to the 2 MHz IF | cg_db, idd_ma, settle_pct |
| flatness | the zero-IF gain at 5.725, 5.8 and 5.875 GHz, high range, from 50 ns runs | ripple_db, settle_pct |
| ifbw | .ac from the pins to the output, switches held at one LO phase | bw_mhz |
| p1db | the zero-IF gain over 10, 120, 160 and 220 mV at the source, low range; the 1 dB point is interpolated between the two points that bracket it, and a gain that has not fallen 1 dB at 220 mV fails | p1db_mv, settle_pct |
| offset | LO running, RF source at zero, 30 mismatch samples at tt | offset_mv |
| beat | LO chirped 5.725 to 5.875 GHz in 600 ns, echo delayed 8 ns, 2 mV; fit of dc, cos and sin at 2 MHz over the last 500 ns | gain_db |
| stab | Middlebrook double injection at the break of each loop (IF halves, CMFB, bleed servo, LO swing, LO high level, Gm replica), both ranges, with and without 2 pF per output; the CM loop's gain at the sweep's lowest frequency; an operating point with the LO held gives the output CM against vref_cm and the LO buffer's levels | pm_*_deg, cm_gain_db, cm_error_mv, lo_level_error_mv, x_node_error_mv |
| startup | supply ramped from 0 V in 1 and 100 us, LO and RF idle; reference is the operating point of the working channel at the same corner | ready_us |
| headroom | three 60 ns transients at 60 mV in the low range, RF phases 0/120/240 degrees (the least margin over the LO cycle and the phases), and the high range's operating point; every device is read from a probe copy of its schematic size (benches/probes.inc, benches/probes_lobuf.inc) driven at the channel's labelled nets, never by instance name: Gm pair, switches, bleed halves, servo, IF input pairs and tails, range PMOS, CMFB and every LO buffer device that must be saturated; the LO buffer's common load and its replica are checked for one region; tests/test_probes.py holds each probe's W, L and ng to the netlist | margins, switch current, range switch drive, servo error, LO buffer worst device, load region count, settle_pct |
| lo | (signoff/lobmix_fingers.toml) 2 ns of the channel with the LO running, high range: 10-90 % rise and fall at the switch gates, the lowest gate common mode around a crossing, the LO pin edge | rise_ps, fall_ps, dip_mv, crossing_cm_mv, pin_edge_ps |
| rnoise | .noise of one rppd of the gate-bias size at 2 MHz, against 4kTR at the corner's temperature (`make rnoise` at tt) | ratio_4ktr |
| nf | the cg method for the conversion gain; RF side (source, Gm pair, gate bias, bleed halves, tank) by held-LO .noise at 5.8 GHz at X+/X-, both sidebands; switch, load and IF side by .noise at 2 MHz with the LO frozen at 16 instants of one period, averaged; the rnoise bench holds the kit's rppd to 4kTR at each corner. High range | nf_ssb_db (an estimate), rf_side_units, if_side_units |
| rangestep | the channel with lobmix_seq in the loop (Icarus through ngspice's d_cosim), LO held, a 2 MHz tone of 5 mV at the pins; the request is raised from power-up, dropped and raised again, and each change is applied at a rising chirp_gap; 21.6 us | settle_us (fits of the tone amplitude and the output CM over one tone period, each judged from the start of its period, within 1 % of their final values; this reads shorter than the time after which the output itself stays within 1 %), ready_*_us |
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
| tests/faults/miller_to_mirror.patch | the IF opamp's Miller capacitor returned to the mirror node, in the schematic and the layout script | if_loop_stability |
| tests/faults/input_pair_default_length.patch | the IF opamp's input pair left at the symbol's default length of 0.13 um, in the schematic and the layout script | model_offset |
| tests/faults/quad_column_wrong_phase.patch | one column of the drawn quad on the wrong LO phase | LVS of lobmix_mixer |
| tests/faults/seq_load_once.patch | lobmix_seq loads the request once after reset instead of following it | seq_bench |

The two circuit faults rebuild the netlists, the layouts and the merged extraction of the
patched copy, so LVS passes and the extraction carries the slip. In run C the Miller fault
read -77.2 deg at ss_cold and the input-pair fault 22.4 mV of model offset.

Routes between cells keep their estimates in lobmix_core. lobmix.toml and the analog
configurations of the mixer core and the LO buffer simulate the merged netlists that
`make extracted` writes to build/merged (a test compares their devices with the schematics');
lobmix_fingers.toml and the IF half's and CMFB's configurations simulate signoff's own
extraction. Where the mixer core or the LO buffer is a schematic it carries its extracted
wiring as an estimate, written by `make wires` into build/wires from the extraction.

## Documents

- doc/datasheet.rst: the datasheet, with its curves made by tools/datasheet_plots.py (`make plots`).
- doc/sequencer.rst: lobmix_seq, its timing rules, testbench and flow.
- doc/design_review.rst: the review of the plan, with the test or run that covers each case.
- doc/design_notes.rst: design failures met, with their causes and fixes, and the model.
- records/ and crossings/: configurations for the records outside CI (`make offset200`,
  `make crossings`, `make model-records`, `make rc-record`); records/lobmix_model_curves.txt is
  written by `make model-records` and records/lobmix_rc.txt by `make rc-record`.
- doc/lobmix_*_layout.png: pictures of the four drawn cells,
  generated from build/gds/CELL.gds by `$PYTHON_EXE tools/layout_png.py build/gds/CELL.gds doc/CELL_layout.png`.
