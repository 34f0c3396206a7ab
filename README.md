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

Figures from the CI run of commit e78f2fe (`signoff run signoff/lobmix.toml`, 2026-12-21,
verdict SIGNOFF OPEN). Every figure is from the schematic at the corners tt, ss_cold
(ss, 1.14 V, -20 C) and ff_hot (ff, 1.26 V, 85 C); none is from a layout or the model yet.

The specification's rows:

| Row | Limit | Worst | Where | Range over corners |
|---|---|---|---|---|
| conversion_gain_high | at least 22 dB | 25.98 dB | ff_hot | 25.98 to 27.02 |
| conversion_gain_low | 5 to 11 dB | 9.02 dB | ss_cold | 7.83 to 9.02 |
| gain_flatness | at most 1 dB | 0.067 dB | ss_cold | 0.067 to 0.067 |
| if_bandwidth | at least 10 MHz | 15.3 MHz | ss_cold, high range | 15.3 to 43.7 |
| compression_low | at least 60 mV | 132.2 mV | ss_cold | 132.2 to 144.0 |
| offset_sigma_high | at most 20 mV | 17.7 mV | tt, sigma of 30 samples | 17.7 |
| supply_current | at most 14 mA | 5.89 mA | tt | 5.89 |
| beat_typical | at least 22 dB | 26.58 dB | tt | 26.58 |
| beat_corners | at least 22 dB | 26.00 dB | ff_hot | 26.00 to 27.09 |
| if_loop_stability | at least 45 deg | 54.9 deg | ff_hot, low range | 54.9 to 79.5 |
| cmfb_stability | at least 45 deg | 58.7 deg | ss_cold, high range | 58.7 to 92.0 |
| bleed_loop_stability | at least 45 deg | 74.8 deg | tt, high range | 74.8 to 83.7 |
| startup | at most 10 us | 5.30 us | ss_cold, 1 us ramp | 2.36 to 5.30 |
| noise_figure (stretch) | at most 15 dB | not measured in CI |  | nf bench added after this run; `signoff sim` gives 13.40 dB at tt, 13.32 dB at ss_cold and 13.61 dB at ff_hot (estimate) |
| flicker_corner (stretch) | at most 200 kHz | not measured |  | model not built |
| model_agreement | at most 1 dB | not measured |  | model not built |
| seq_bench, seq_reset, seq_routing, seq_setup_slack, seq_hold_slack | 0 failures, 0 unknowns, 0 violations, slack at least 0 | not measured |  | lobmix_seq not built |

The project's own rows, which hold the margins of the DC plan and the two loops that the
specification's rows do not name:

| Row | Limit | Worst | Where | Range over corners |
|---|---|---|---|---|
| gm_headroom | at least 0.1 V | 0.109 V | ss_cold | 0.109 to 0.290 |
| switch_headroom | at least 0 V | -0.037 V, missed (on signoff/pending) | ff_hot | -0.037 to 0.117 |
| bleed_headroom | at least 0.05 V | 0.240 V | ff_hot | 0.240 to 0.437 |
| if_input_headroom | at least 0.05 V | 0.177 V (low range only) | ss_cold | 0.177 to 0.192; with both ranges since, 0.098 V at tt and 0.095 V at ff_hot (high range) |
| switch_current | at least 0.15 mA | 0.220 mA | ss_cold | 0.220 to 0.277 |
| range_switch_drive | at least 0.15 V | 0.322 V | ss_cold | 0.322 to 0.621 |
| lo_swing_loop_stability | at least 45 deg | 85.7 deg | ss_cold | 85.7 to 95.8 |
| replica_loop_stability | at least 45 deg | 131.3 deg | ff_hot | 131.3 to 133.0 |
| resistor_noise | 0.97 to 1.03 times 4kTR | not measured in CI |  | row added after this run |

The whole CI run of that commit took 16 minutes on 8 cores and 124 CPU-minutes. The
transient benches other than headroom now run with a 10 ps step limit in place of 2 ps. One
60 ns transient of the whole channel at tt then takes about 36 s of CPU on one core (about
23,460 time points), against 46 s at 2 ps (37,600 points), measured with `signoff sim` of the
offset bench at tt without mismatch.

## Running it

The project needs the machine's EDA installation: `signoff` (the project's sign-off
command), ngspice 45 with OSDI, xschem and the ihp-sg13g2 kit under `$PDK_ROOT`. Make and
Python's venv come from Debian's packages and numpy and pytest from PyPI; the Makefile
installs them when they are missing (make itself comes with `apt-get install make`). On a
fresh machine:

| Command | What it does |
|---|---|
| `make channel` | the main job: netlists the cells and runs the channel at the typical corner, printing its conversion gain (`cg`) and its FMCW beat (`beat`) |
| `make test` | netlists the cells, runs `signoff run` whole on every configuration in signoff/, then the project's tests (pytest) |

`.ci/run` prints the open items and calls `make test`. The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending, which holds every unmet row and every part not built yet.

While designing, `signoff sim signoff/lobmix.toml BENCH --corner tt` runs one bench at one
corner and leaves its deck, log and data under build/signoff.

## Benches

| Bench | Method | Figures |
|---|---|---|
| cg | three 60 ns transients at RF = LO with RF phases 0/120/240 degrees, output averaged over the last 20 LO periods; the held-LO .ac from 10 kHz to 2 MHz carries the zero-IF gain to the 2 MHz IF | cg_db, idd_ma, settle_pct |
| flatness | the zero-IF gain at 5.725, 5.8 and 5.875 GHz, high range | ripple_db, settle_pct |
| ifbw | .ac from the pins to the output, switches held at one LO phase | bw_mhz |
| p1db | the zero-IF gain over 10, 60, 90, 120 and 160 mV at the source, low range | p1db_mv, settle_pct |
| offset | LO running, RF source at zero, 30 mismatch samples at tt | offset_mv |
| beat | LO chirped 5.725 to 5.875 GHz in 600 ns, echo delayed 8 ns, 2 mV; fit of dc, cos and sin at 2 MHz over the last 500 ns | gain_db |
| stab | Middlebrook double injection at the break of each loop (IF halves, CMFB, bleed servo, LO swing, Gm replica), both ranges, with and without 2 pF per output | pm_*_deg |
| startup | supply ramped from 0 V in 1 and 100 us, LO and RF idle; reference is the operating point of the working channel at the same corner | ready_us |
| headroom | three 60 ns transients at 60 mV in the low range, RF phases 0/120/240 degrees (the least margin over the LO cycle and the phases), and the high range's operating point; the Gm pair, switches and bleed halves are read from probe devices of their schematic sizes (benches/probes.inc) driven at the channel's net voltages, the IF opamps by name in both ranges | margins, switch current, range switch drive, settle_pct |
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

One planted circuit fault, tests/faults/miller_to_mirror.patch, returns the IF opamp's
Miller capacitor to the mirror node; signoff plants it in a copy and the row
if_loop_stability must then fail (it does, in the run above).

The noise figure is an estimate from .noise at frozen LO phases, because ngspice has no
periodic noise analysis. Every figure above comes from the schematic (xschem netlists with the
kit's junction areas and estimated wire loads); no layout is drawn yet.

## Documents

- doc/design_review.rst: the review of the plan, with the test or run that covers each case.
- doc/design_notes.rst: design failures met so far, with their causes and fixes.
- doc/lobmix_mixer_layout.png: picture of the drawn mixer core, generated from
  build/gds/lobmix_mixer.gds by `$PYTHON_EXE tools/layout_png.py build/gds/lobmix_mixer.gds doc/lobmix_mixer_layout.png`.
