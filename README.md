# lobmix

lobmix is the 5.8 GHz down-conversion channel of an FMCW radar sensor in IHP SG13G2. It
multiplies the received echo at the RF pins with the chirp LO and delivers the beat at a low
IF, in a high range (at least 22 dB) for distant targets and a low range (5 to 11 dB) for
close ones, chosen by the RANGE pin. It runs from one 1.2 V supply (+/-5 %) from -20 to
85 C and uses only sg13_lv devices, rppd resistors and cmim capacitors.

The core is a tail-less double-balanced Gilbert cell. A PMOS bleed carries most of the Gm
current through a centre-tapped inductor that tunes out the switch-source capacitance, so
the load drop stays small and every device stays saturated at 1.14 V. A servo holds that drop
at VDD/4. Around the core sit a CML LO buffer whose swing is held at VDD/3, a constant-gm
bias with start-up, and a pseudo-differential resistive-feedback IF amplifier with CMFB.

## Block diagram

```
 RANGE ──► rangebuf ── rng_b ─────────────────────────────────────┐
                                                                   ▼
 RFP/RFN ──► Gm pair ──X+/X-──► switch quad ──M+/M-──► Rin ──► IF half x2 ──► IFP/IFN
   (10k to V_GRF)  │  │              ▲           │   (range PMOS)    ▲       10k || 2p
                   L1 L2             │           └── bleed servo     │
                  CTP─Cmid─CTN       │                │           CMFB (output CM)
                  bleed/2 bleed/2 ◄──┼────────────────┘
 LOP/LON ──► LO buffer (CML, swing held at VDD/3) ──► switch gates
 bias (constant-gm, start-up): vbn, vbp, V_GRF from a Gm replica, VDD fractions
```

| Cell | Source | Content |
|---|---|---|
| lobmix_bias | cells/lobmix_bias.sch | beta multiplier (K = 4), start-up, Gm replica loop for V_GRF, reference divider |
| lobmix_lobuf | cells/lobmix_lobuf.sch | CML pair, R_LO, replica loop holding the swing at VDD/3 |
| lobmix_mixer | cells/lobmix_mixer.sch | Gm pair, switch quad, RL and Cpole, two bleed halves, bleed servo |
| lobmix_ind | spice/lobmix_ind.spice | lumped centre-tapped inductor, Q = 10, split tap with Cmid |
| lobmix_ifhalf | cells/lobmix_ifhalf.sch | two-stage Miller opamp, Rf, Rin_a, switched Rin_b |
| lobmix_cmfb | cells/lobmix_cmfb.sch | output CM sense and amplifier driving both halves |
| lobmix_rangebuf | cells/lobmix_rangebuf.sch | two inverters |
| lobmix_ifamp, lobmix_core, lobmix | spice/ | levels above the leaf cells, wire load estimates |

## Results

RESULTS_TABLE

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
| cg | three 60 ns transients at RF = LO with RF phases 0/120/240 degrees, output averaged over the last 20 LO periods; the held-LO .ac from 10 kHz to 2 MHz carries the zero-IF gain to the 2 MHz IF | cg_db, idd_ma |
| flatness | the zero-IF gain at 5.725, 5.8 and 5.875 GHz, high range | ripple_db |
| ifbw | .ac from the pins to the output, switches held at one LO phase | bw_mhz |
| p1db | the zero-IF gain over 10, 60, 90, 120 and 160 mV at the source, low range | p1db_mv |
| offset | LO running, RF source at zero, 30 mismatch samples at tt | offset_mv |
| beat | LO chirped 5.725 to 5.875 GHz in 600 ns, echo delayed 8 ns, 2 mV; fit of dc, cos and sin at 2 MHz over the last 500 ns | gain_db |
| stab | Middlebrook double injection at the break of each loop (IF halves, CMFB, bleed servo, LO swing, Gm replica), both ranges, with and without 2 pF per output | pm_*_deg |
| startup | supply ramped from 0 V in 1 and 100 us, LO and RF idle; reference is the operating point of the working channel at the same corner | ready_us |
| headroom | one 60 ns transient at 60 mV in the low range, and the high range's operating point | margins, switch current, range switch drive |

Sources are 50 Ohm per side with real edges (25 ps LO edges), RF is coupled through 20 pF
in transients, and the output is loaded with 10 kOhm and 2 pF differential. Every bench fails
when ngspice falls back to a transient operating point, and every transient bench fails when
an RF gate is more than 1 mV off V_GRF at t = 0. The figures are computed by lobmix/post.py
with the functions of lobmix/measure.py, which tests/ covers.

The noise figure is an estimate from .noise at frozen LO phases once its bench exists, and
will be labelled so. Every figure above comes from the schematic (xschem netlists with the
kit's junction areas and estimated wire loads); no layout is drawn yet.

## Documents

- doc/design_review.rst: the review of the plan, with the test or run that covers each case.
- doc/design_notes.rst: design failures met so far, with their causes and fixes.
