lobmix datasheet
================

lobmix is a 5.8 GHz down-conversion channel for an FMCW radar receiver in IHP SG13G2. It
multiplies the echo at its RF pins with the chirp LO and delivers the beat at a low IF, with
two gain ranges chosen by the RANGE pin: high for distant, weak targets and low for close,
strong ones. It runs from one 1.2 V supply and uses only sg13_lv devices, rppd resistors and
cmim capacitors, with a lumped centre-tapped inductor beside the drawn core.

- Conversion gain 26.1 dB (high range) and 7.9 dB (low range) at 5.8 GHz RF and 2 MHz IF, typical
- IF bandwidth at least 15.9 MHz in both ranges, 1 dB compression 147 mV or more in the low range
- 8.7 mA from 1.2 V, settled within 5.1 us of the supply ramp
- No trim, with an output offset sigma of 15.4 mV in the high range
- lobmix_seq, a small sequencer in SystemVerilog, moves the range only between chirps

Block diagram
-------------

::

   RANGE ──► rangebuf ── rng_b ─────────────────────────────────────┐
                                                                     ▼
   RFP/RFN ──► Gm pair ──X+/X-──► switch quad ──M+/M-──► Rin ──► IF half x2 ──► IFP/IFN
     (10k to V_GRF)  │  │              ▲           │   (range PMOS)    ▲       10k || 2p
                     L1 L2             │           └── bleed servo     │
                    CTP─Cmid─CTN       │                │           CMFB (output CM)
                    bleed/2 bleed/2 ◄──┼────────────────┘
   LOP/LON ──► LO buffer (CML, swing VDD/3, high level from a switch replica) ──► switch gates
   bias (constant-gm, start-up): vbn, vbp, V_GRF from a Gm replica, VDD fractions

The Gm pair has no tail. A PMOS bleed carries most of its current through the inductor's
split centre tap, so the load drop stays small and every device stays saturated at 1.14 V.
A servo holds the load drop at VDD/4, which sets the switch current to VDD/(4 RL) at every
corner. The IF amplifier is two inverting halves with resistive feedback and a common-mode
loop; RANGE switches a second input resistor at the mixer-output end.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 8 30 48

   * - Pin
     - Dir
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V +/-5 %
     - one domain for every block
   * - RFP, RFN
     - in
     - 5.725 to 5.875 GHz
     - RF input, gates biased inside at V_GRF through 10 kOhm; couple AC
   * - LOP, LON
     - in
     - CML, 0.9 V common mode, 0.3 V peak per side
     - chirp LO, DC-coupled, from 50 Ohm per side with 25 ps edges
   * - IFP, IFN
     - out
     - common mode 0.60 to 0.65 V
     - beat output; drives 10 kOhm and 2 pF differential
   * - RANGE
     - in
     - 1.2 V CMOS
     - 1 selects the high range; driven by lobmix_seq

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.14
     - 1.20
     - 1.26
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - RF frequency
     - 5.725
     - 5.8
     - 5.875
     - GHz
   * - LO swing, peak per side
     - 0.2
     - 0.3
     - 0.4
     - V
   * - Output load, differential
     -
     - 10 kOhm, 2 pF
     -
     -

Every figure below is for these conditions at the corners tt (typical devices and passives,
1.20 V, 27 C), ss_cold (slow devices, wcs passives, 1.14 V, -20 C) and ff_hot (fast devices,
bcs passives, 1.26 V, 85 C). Min and max are over the three corners.

Electrical characteristics
--------------------------

The source column says where a figure comes from. Extracted means a transistor simulation of
the whole channel with the four drawn cells (mixer core, LO buffer, IF half and CMFB)
extracted from their layouts and the bias cell, servo and range buffer as schematics. The
extraction is capacitance only; records/lobmix_rc.txt (`make rc-record`) gives the LO levels,
V(X), the LO rise and the gain with the drawn core's wire resistance. Model means
lobmix/model.py with its parameters from block simulations at the same corner. Unless noted,
the figures come from the CI run of commit 8703e7d (run C below); the typical value is the
tt corner's.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 8 16

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Conversion gain, high range
     - RF 5.8 GHz, IF 2 MHz, RANGE = 1
     - 25.32
     - 26.11
     - 26.88
     - dB
     - extracted, cg
   * - Conversion gain, low range
     - RF 5.8 GHz, IF 2 MHz, RANGE = 0
     - 7.07
     - 7.92
     - 8.75
     - dB
     - extracted, cg
   * - Gain flatness, high range
     - RF 5.725 to 5.875 GHz
     -
     - 0.060
     - 0.060
     - dB
     - extracted, flatness
   * - FMCW beat gain, high range
     - LO chirp 5.725 to 5.875 GHz in 600 ns, echo 8 ns late, 2 mV
     - 25.31
     - 26.14
     - 26.94
     - dB
     - extracted, beat
   * - IF -3 dB bandwidth, high range
     - switches held at one LO phase
     - 15.9
     - 20.9
     - 27.1
     - MHz
     - extracted, ifbw
   * - IF -3 dB bandwidth, low range
     - switches held at one LO phase
     - 28.0
     - 35.8
     - 44.2
     - MHz
     - extracted, ifbw
   * - Input 1 dB compression, low range
     - peak differential at the RF pins
     - 147.5
     - 165.2
     - 177.4
     - mV
     - extracted, p1db
   * - Output offset, high range, untrimmed
     - sigma of 30 mismatch samples at tt
     -
     - 15.4
     -
     - mV
     - extracted, offset
   * - SSB noise figure, high range (estimate)
     - 2 MHz IF, .noise at frozen LO phases
     - 13.40
     - 13.69
     - 14.06
     - dB
     - extracted, nf
   * - Flicker corner at the IF output
     - high range
     - 146.2
     - 146.2
     - 152.6
     - kHz
     - model
   * - Supply current
     - LO running, either range
     - 7.33
     - 8.68
     - 10.40
     - mA
     - extracted, cg
   * - Output common mode
     - LO and RF idle
     - 0.606
     - 0.638
     - 0.672
     - V
     - extracted, startup
   * - Start-up time
     - VDD ramp of 1 or 100 us, from 95 % of VDD to every bias within 2 %
     - 1.72
     -
     - 5.09
     - us
     - extracted, startup
   * - Phase margin, IF halves
     - both ranges, 2 pF loads on or off
     - 49.9
     -
     - 77.4
     - deg
     - extracted, stab
   * - Phase margin, CMFB loop
     - both ranges, 2 pF loads on or off
     - 54.6
     -
     - 77.7
     - deg
     - extracted, stab
   * - Phase margin, bleed servo
     - both ranges
     - 63.9
     -
     - 72.7
     - deg
     - extracted, stab
   * - Model against transistors
     - conversion gain, high range, same corner
     -
     - 0.63
     - 0.64
     - dB
     - model against extracted

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices make
no noise in a transient, so the RF-side sources are taken from .noise at 5.8 GHz with the LO
held, in both sidebands, and the switch, load and IF-side sources from .noise at 2 MHz with
the LO frozen at 16 instants of one period, averaged; both are referred through the
channel's own three-phase gain. The offset is a sigma about the mean over 30 samples of the
kit's mismatch models. Figures at other
supply and temperature combinations than the three corners (the crossings) are in the
README.

Range control
-------------

RANGE is a CMOS input, and the range follows it within a few nanoseconds. In a radar system
lobmix_seq drives it (rtl/lobmix_seq.sv, described in doc/sequencer.rst). The sequencer
takes an asynchronous request, applies it only at the rising edge of chirp_gap, and holds
ready low for 64 cycles of its 50 MHz clock after a change and for at least 640 cycles after
reset. While ready is low after reset the range follows the request every cycle, so the first
chirp already runs in the requested range.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Value
     - Limit
     - Source
   * - Sequencer against its reference model
     - 0 failures in 169,576 checks
     - 0
     - seq_sim
   * - Outputs unknown after reset
     - 0 in 2,451 checks
     - 0
     - seq_sim
   * - Routing and DRC violations after the stock OpenROAD flow
     - 0
     - 0
     - seq_flow
   * - Worst setup and hold slack, slow and fast corners, 5 % derate
     - 13.96 ns, 0.068 ns
     - at least 0
     - seq_flow
   * - Standard cells and area
     - 87 cells, 1577 um2
     -
     - seq_flow

With the sequencer in the loop the output, its common mode included, settles within the
1.28 us that ready stays low after each change. The common mode steps at the RANGE edge, and
in the low range slow signals settle later than a 2 MHz tone, so the IF output is valid once
ready rises.

Typical curves
--------------

Made by tools/datasheet_plots.py (`make plots`) from the run folders of run C.

.. image:: lobmix_flatness.png
   :alt: conversion gain over RF frequency, high range, three corners

.. image:: lobmix_if_response.png
   :alt: IF response from the pins with the switches held, both ranges, three corners

.. image:: lobmix_compression.png
   :alt: zero-IF gain against RF amplitude in the low range, three corners

.. image:: lobmix_noise.png
   :alt: noise estimate at 2 MHz split into RF-side and IF-side parts, three corners

.. image:: lobmix_startup.png
   :alt: supply current and output common mode against time for both supply ramps

Layout
------

Four cells are drawn in Magic from the kit's device generators, with every strap sized for
its current within the kit's limits. The switch quad is a two-row common centroid with
dummies, the Gm pair, RL and the bleed halves are ABBA units with real dummies, the LO
buffer's CML core is one column whose LO outputs face the mixer's LO entry, and the IF half's
and CMFB's pairs are common centroid. The inductor is a lumped model outside the drawn core.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Extracted wiring
   * - lobmix_mixer
     - 60.4 x 71.0 um
     - 319 fF
   * - lobmix_lobuf
     - 137.0 x 68.2 um
     - 1,045 fF
   * - lobmix_ifhalf
     - 151.4 x 123.8 um
     - 677 fF
   * - lobmix_cmfb
     - 112.6 x 124.3 um
     - 382 fF

.. image:: lobmix_mixer_layout.png
   :alt: layout of the mixer core

.. image:: lobmix_lobuf_layout.png
   :alt: layout of the LO buffer

.. image:: lobmix_ifhalf_layout.png
   :alt: layout of the IF amplifier half

.. image:: lobmix_cmfb_layout.png
   :alt: layout of the CMFB

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Run
     - Command
     - Commit
   * - C
     - `bash .ci/run` on a fresh clone with an empty HOME: every configuration in signoff/
       whole and the project's tests, 160 CPU-minutes
     - 8703e7d
   * - CI
     - `bash .ci/run` on a fresh clone: every configuration in signoff/ whole and the
       project's tests
     - the commit that carries this page

Model against transistors (model bench, run C):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Difference
     - Flicker corner (model)
   * - tt
     - 26.75 dB
     - 26.11 dB
     - 0.63 dB
     - 146.2 kHz
   * - ss_cold
     - 27.34 dB
     - 26.88 dB
     - 0.46 dB
     - 149.7 kHz
   * - ff_hot
     - 25.96 dB
     - 25.32 dB
     - 0.64 dB
     - 152.6 kHz
