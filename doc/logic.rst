Control logic
=============

``vibsig_ctrl`` (``rtl/vibsig_ctrl.sv``) sequences the wake-up. ``pd``
reaches it as ``reset_n``, which clears every flop at once, and only the
release is synchronised, by two flops. A counter then counts rising edges.

.. list-table::
   :header-rows: 1

   * - output
     - in reset
     - after the release of ``pd``
   * - ``rst``
     - high
     - falls on the 10th rising edge (2 synchroniser edges and 8 counted)
   * - ``clk_en``
     - low
     - rises on the falling edge before that edge, so the gated clock starts with a full pulse
   * - ``ready``
     - low
     - rises on the 14th rising edge

When ``reset_n`` is released, the input of every flop but the first
synchroniser stage equals its reset value, so only that stage sees the
asynchronous release. In the macro the logic sits on a switched supply
behind a thick-oxide header, with always-on gates holding its outputs (the
README's wake-up section).

Testbench and reset test
------------------------

``benches/logic.py`` compiles the RTL with ``benches/logic_tb.sv`` in Icarus
and runs 20,000 clock cycles from seed 1. The testbench holds a behavioural
reference model of the sequence, written in edge counts, and drives ``pd``
with random pulses: half shorter than a clock period (10 ns up), half of one
to five periods, released at random phases and followed by gaps that end
before ``rst`` falls, between ``rst`` and ``ready``, or after ``ready``.
Every output is compared with the model a quarter period after each clock
edge and 0.5 ns after each assertion of ``pd``, so an assertion that waits
for the clock fails. Any X or Z output after the first pulse counts as an
unknown output (the ``logic_reset`` row) as well as a failure. The script
fails when the testbench ends early, prints a line it does not expect, makes
fewer checks than it plans, or makes no restart of one of the three kinds.
With seed 1 it makes 41,364 checks over 1,364 pulses, 703 of them shorter
than a clock period.

``pd`` edges are kept 1 ns away from clock edges and checks, where the order
of events in the simulator would decide the result, so a release on a clock
edge (the metastable case of the first synchroniser stage) is not simulated.

Flow
----

``benches/logic_flow.py`` runs the stock OpenROAD flow scripts of the PDK
platform on ``flow/vibsig_ctrl/config.mk`` in a work folder of its own, from
Yosys with the slang front end to detailed routing, on one core. The clock is
1 MHz with 0.2 ns of setup and 0.05 ns of hold uncertainty, inputs are driven
by ``sg13g2_buf_4``, outputs carry 10 fF and leave 200 ns of the period to
the logic they drive, and
``reset_n`` is a false path for the reason above. The flow repairs both the
slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty corners. The
script then times the routed design with OpenSTA at each corner alone, with
the flow's SPEF and a derate of 0.95 early and 1.05 late
(``flow/vibsig_ctrl/final_sta.tcl``), and prints the worst setup and hold
slack and the detailed router's violations. The die is 106 um square with a
70 um core, because the platform's power grid needs about 54 um for its
top-metal straps.

Results
-------

In the release run named in the datasheet's results the testbench gave no
failure and no unknown output. The routed logic has 299.09 ns of setup slack
(slow corner, ``clk_en``, launched on the falling edge, against its output
budget) and 0.075 ns of hold slack (fast corner, from the first synchroniser
stage to the second), and the detailed router left no violation. The flow
took 68 s of CPU time in the CI run of the run-time notes.

The planted fault ``tests/faults/ctrl_count_first_stage.patch`` enables the
counter from the first synchroniser stage instead of the second, so every
step of the sequence comes one edge early; the testbench counted 4911
failures with it in that release run.
