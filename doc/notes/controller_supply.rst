Controller supply current
=========================

The specification holds the channel's supply current to 0.8 mA at typical. The channel's
transistors draw 0.708 mA at tt_1v20_27 with the driver core and the comparator extracted, which
leaves the controller 92 uA. The routed controller draws 112.1 uA at the typical Liberty (1.2 V,
25 C, clock at 80 MHz), so the channel with its controller draws 0.820 mA, 20 uA above the limit
(sign-off run of a268cd9). The specification's supply row counts the transistors alone and is
met, and the total stands on the pending list.

Estimate
--------

The flow bench takes the current from the routed netlist's own activity. After timing, it writes
the netlist's delays at the typical Liberty as SDF, without the sign-off derate, and simulates
``6_final.v`` in Icarus with the kit's cell models (``sg13g2_stdcell.v`` and ``sg13g2_udp.v``)
and that SDF. The testbench (``benches/activity_bench.sv``) drives the netlist through the
channel model without noise, so every code is exact, and converts levels drawn with a fixed seed
at 5 MS/s. The record starts at cycle 8 of the third conversion after reset and holds 100 whole
conversions (20 us). OpenSTA reads the VCD with ``read_vcd -scope activity_bench/control`` before
``report_power``, with no activity set by hand.

The bench fails, and prints no figure, when any of the following holds:

* the netlist gives a code other than the ideal one, or checks fewer than 100 conversions;
* the simulation prints a line other than its figures, its VCD notice and the SDF reader's
  notice that timing checks are left to the timer (an SDF error among them);
* the VCD is missing, empty, or has no time step after its definitions;
* a line between the markers around ``read_vcd`` and ``report_activity_annotation`` is not one
  of the counts it prints;
* the VCD annotates fewer than 95% of the pins that the timer counts.

The timer warns that the strobe's period in the VCD (20 ns) differs from the constraints' 12.5 ns,
because clkc pulses 10 times in a conversion of 16 cycles. That warning is accepted for clkc with
exactly this ratio and for no other clock.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``flow.supply_ua``
     - total power of the routed controller at typical, divided by 1.2 V
   * - ``flow.activity_annotated_pins``
     - pins whose activity comes from the VCD
   * - ``flow.activity_annotated_fraction``
     - their share of all pins the timer counts (1.000 on the current netlist, 620 pins)

Clock gates
-----------

A flip-flop of the kit (``sg13g2_dfrbpq_1``) draws about 4.8 uW from its clock pin alone at
80 MHz, whether or not its data changes, and the flip-flops drew 62% of the ungated controller's
power. Every
register but the counter and track_fall therefore sits behind an integrated clock gate
(``sg13g2_lgcp_1``) whose enable passes only the edges on which the register can change.

.. list-table::
   :header-rows: 1

   * - Clock
     - Registers
     - Edges passed
     - Edges a conversion
   * - clk
     - count (4 bits), track_fall (falling edge)
     - every edge
     - 16
   * - phase_clock
     - track_rise, sample, fire, valid
     - those that open cycles 0, 4, 5 and 15
     - 4
   * - upper_clock
     - b[9:5]
     - those that end cycles 5 to 9 and 14
     - 6
   * - lower_clock
     - b[4:0]
     - those that end cycles 9 to 14
     - 6
   * - code_clock
     - code[9:0]
     - the one that ends cycle 14
     - 1

The RTL instantiates ``sg13g2_lgcp_1`` directly, so the netlist keeps a plain instance name that
Icarus' SDF reader can match. Yosys takes the cell from the Liberty. For Icarus and Verilator,
which have no model of it, ``rtl/sar_control.sv`` carries one under ``ifndef SYNTHESIS``: a latch
that is open while the clock is low, and an AND gate. The RTL must never be compiled together
with the kit's cell models, where the name would be defined twice. The platform lists the cell
as don't-use, which keeps the resizer from choosing it and leaves an instance from the RTL alone.

The cycle counter runs in Gray code, so one of its bits toggles on an edge instead of two on
average, and the trial bits and gate enables are decoded from the count directly. Its binary
value is still formed for the phase outputs, whose gate passes only four edges.

Clock tree
----------

TritonCTS takes a clock gate for a macro and by default delays the free-running tree to match
the gated ones. It placed nine delay buffers and three dummy loads on clk, which toggle every
cycle and drew about 20 uW. The flow calls it with ``-no_insertion_delay`` and
``-dont_use_dummy_load``. The skew that is left is taken up by hold buffers on the paths from
the counter into the gated registers. The gates of the phase outputs and of the two halves of b
drive four or five flip-flops, within the fanout limit of 8, so ``flow/pre_cts.tcl`` keeps
TritonCTS from building trees of three buffers under them. The code gate drives ten and keeps
its tree.

Attempts
--------

Each row is one run of the flow bench (``signoff sim signoff/atisar.toml flow``). Rows from the
second on take the activity from the netlist's simulation as above.

.. list-table::
   :header-rows: 1

   * - Design
     - Clock tree
     - Cells
     - Current
   * - no gate, 0.0625 transitions a cycle assumed on every net
     - stock
     - 166
     - 159.7 uA
   * - no gate
     - stock
     - 166
     - 198.4 uA
   * - code gate
     - stock
     - 183
     - 173.5 uA
   * - code gate
     - without dummy loads
     - 180
     - 170.6 uA
   * - no gate
     - without dummy loads or latency balancing
     - 160
     - 192.4 uA
   * - code gate
     - the same
     - 179
     - 150.3 uA
   * - gates on the phase outputs, b and the code
     - the same
     - 186
     - 138.3 uA
   * - the same, counter in Gray code
     - the same
     - 188
     - 122.8 uA
   * - b in two halves, each with its own gate
     - the same
     - 195
     - 116.2 uA
   * - the same
     - no trees under the gates of four or five flip-flops
     - 194
     - 112.1 uA

The simulated activity reads higher than the assumed one on the ungated controller, because the
counter, the trial decode and b change on most edges, far more often than once a conversion. On
the current netlist the assumed activity would give 161.5 uA, which does not see the gates at
all. The code gate alone saves 42 uA, and it is kept. Setup and hold slack stayed positive in
every row.

Where the power goes
--------------------

Of the 134.5 uW left, the four counter bits and track_fall draw about 28 uW, the tree of clk
about 13 uW, b about 21 uW, the gates about 11 uW and the hold buffers about 5 uW. The output
buffers, which charge the specification's loads on track, b and clkc, draw about 28 uW.
Gating track_fall would need a gate on the falling edge, which the kit does not have.
