Range sequencer
===============

lobmix_seq drives the channel's RANGE pin in a radar system. It takes a range request from
the system at any time and moves the range only at the start of a gap between chirps, so the
IF path has the whole gap to settle. After reset it holds ready low long enough for the
channel to start, and lets the range follow the request during that hold, so the first chirp
already runs in the requested range.

The design is one module of synthesisable SystemVerilog (rtl/lobmix_seq.sv) with no
interfaces or packages, because it is also run inside ngspice through d_cosim. It has 18
registers: two for the reset synchroniser, two for the request synchroniser, the previous
chirp_gap, a hold flag, a 10-bit wait counter, range and ready.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 8 80

   * - Port
     - Dir
     - Function
   * - clk
     - in
     - 50 MHz clock (20 ns)
   * - rst_n
     - in
     - Reset, active low. Asserted asynchronously. The system releases it after VDD has
       reached 95 %.
   * - range_req
     - in
     - Requested range, 1 for the high range. Asynchronous to clk.
   * - chirp_gap
     - in
     - High between chirps. Driven from a register on clk.
   * - range
     - out
     - Range applied to the channel (RANGE), registered
   * - ready
     - out
     - High when a chirp may start, registered

Timing
------

A cycle below is one rising edge of clk. The rules are:

- Reset. When rst_n is asserted, range and ready go low at once, without a clock. rst_n is
  released through two flops, so the first working cycle is the third rising edge after
  rst_n rises.
- Request. range_req passes two synchroniser flops. A level sampled at cycle n is seen by the
  logic at cycle n + 2 and can reach range at that edge.
- Normal operation. A change is applied on the first cycle at which chirp_gap is high after
  being low on the cycle before. range takes the synchronised request on that edge, and
  ready is low from that edge for exactly 64 cycles (1.28 us). A request that returns to the
  current range before that edge is no change, and ready stays high. A request that arrives
  during a gap waits for the next rising edge of chirp_gap.
- After reset. ready stays low until cycle max(640, c + 64), where c is the cycle of the last
  range change, and range follows the synchronised request on every cycle until then,
  whatever chirp_gap does. ready rises on the 642nd rising edge after rst_n is released at
  the earliest, which is 12.8 us plus two cycles.

The system must start a chirp only while ready is high and keep every gap at least 66 cycles
long. A rising chirp_gap during the 64 cycles after a change applies a newer request and
starts the 64 cycles again.

Verification
------------

The testbench (tb/lobmix_seq_tb.sv) compares range and ready with a cycle model
(tb/lobmix_seq_model.sv) on every cycle, and at each reset assertion. The model is written from
the rules above with its own counters of cycles since reset and since the last change.
Directed cases cover a request during a chirp, during a gap, on the last cycle of a gap, just
ahead of a gap, toggled back before a gap and across a rising gap, reset during a gap,
power-up with range_req at 0 and at 1, a request during the hold and late in the hold, a
request toggled back during the hold, a gap held high through the hold, a second change
at a rising chirp_gap inside the 64 cycles, and a request on the last cycle of the hold and
on the first cycle after it. Every wait for ready is bounded at 3000 cycles. Four random runs
(seeds 11, 257, 4099 and 65537) of 40,000 cycles each follow. They use gaps of 66 to 205
cycles, chirps of 1 to 500 cycles that start only while ready is high, and one reset in each
run.

range_req is moved at a random point of the cycle, never within 1 ns of a rising clock edge,
and the bench counts any move that breaks this as a failure. Icarus has no metastability, so
the model's sampling at the edge is exact for these moves and no one-cycle uncertainty is
allowed. No request is placed near a clock edge.

The reset test (tb/lobmix_seq_reset_tb.sv) checks both outputs for X or Z on every cycle and on
every output event once reset is asserted. It runs power-up with rst_n, range_req and
chirp_gap unknown, a reset asserted with the clock stopped, and a reset during operation
with both inputs unknown.

.. list-table::
   :header-rows: 1

   * - Run (make target)
     - Result
     - CPU time
   * - seq_bench
     - 169,576 checks, failures = 0 (255 range changes, 45 of them while holding)
     - 2.3 s for seq_sim
   * - seq_reset
     - 2,451 checks, unknown_outputs = 0
     -
   * - seq_bench with tests/faults/seq_load_once.patch
     - failures = 7015 (6945 before the three cases added after review)
     - 1 s

We also ran both tests once on the routed netlist (6_final.v) with the kit's cell models,
outside CI. Icarus 13 cannot read their specify blocks, so a run-time copy without them, and
with each delayed input wire tied to its pin, was used. The bench gave failures = 0 and the
reset test unknown_outputs = 0, with zero delays.

Flow
----

flow/seq_flow.py runs OpenROAD-flow-scripts for ihp-sg13g2 as installed, from synthesis to
the final GDS and the flow's KLayout DRC (make all drc), in build/seq_flow. It then times the
routed design with its SPEF at both Liberty corners in one OpenROAD session
(flow/seq_timing.tcl). The flow's settings are in flow/config.mk.

- CORNERS = slow fast, with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty.
  Both corners use the one SPEF that the flow extracts.
- The SDC sets a 5 % derate, early and late, on cells and nets. Port budgets count from the
  mean clock arrival (signoff's sdc.tcl), with 20 % of the period for chirp_gap, range and
  ready. range_req and rst_n only reach their synchronisers, so they get a 20 ns maximum
  delay and no hold check.
- Timing is repaired after the clock tree (SKIP_CTS_REPAIR_TIMING and flow/post_cts.tcl)
  with a 50 ps hold margin.
- The clock tree uses clusters of 8, tracks follow the cells' grid and global routing uses a
  layer adjustment of 0.3. Fill uses no decap cells.

violations is the sum of detailed-routing DRC errors, nets with antenna violations after
detailed routing, max slew, capacitance and fanout violations at the end of the flow, KLayout
markers of block rules, and 1 when check_setup reports any constraint problem (a flag, not a count). The KLayout deck
also reports every rule whose description names a density or a coverage ratio (the global
Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 density rules, and the window
rules) on the block's own area. Those rules apply to a whole chip, which has its own
fill; no chip is built here, so they are not shown met. They are printed as
chip_density_markers (15 in the last flow run) and are not counted in violations.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - die, core
     - 110 um x 110 um, 60 um x 60 um
   * - standard cells, area
     - 87, 1577 um2 (47 % of the core)
   * - detailed-routing DRC errors, antenna nets, max slew, cap and fanout
     - 0, 0, 0
   * - KLayout block-rule markers, check_setup flag
     - 0, 0
   * - violations
     - 0
   * - chip_density_markers
     - 15
   * - worst setup slack, slow and fast
     - 13.96 ns, 15.04 ns
   * - worst hold slack, slow and fast
     - 0.230 ns, 0.068 ns
   * - CPU time of make seq_flow (signoff sim seq_flow)
     - 68 s (user 54.7 s, system 13.5 s), 63 s wall

The worst setup path ends at the wait counter. The worst hold path is the request
synchroniser's second flop at the fast corner. Recovery and removal checks of the reset are
included in both slacks.
