Design failures
===============

Each failure met while the blocks and benches were built, with its cause and
its fix. Where a figure is still unmet, the note says so and the item stands in
``signoff/pending``.

Where the figures come from: no layout exists yet, so every circuit figure
below is from a schematic simulation, made while the block was built, in the
block's own benches (``benches/``) at the corner the note names; those runs
are not kept, and the README's table gives the current figures from the CI
run. Figures in the loop notes are from the ideal-element loop model
(``make loop``). The transient notes under the top level come from the
``modulator`` and ``wakeup`` decks and from reduced copies of them (the
comparator and flip-flop alone) run on the schematic.

Loop
----

Second DAC driven from the supply
  With ``Rd`` switched between ``vss`` and ``vdd``, the ideal-element loop gave
  75.7 dB SQNR in the worst passive crossing after every centring that was
  tried, against the 80 dB bar, and x2 left the rails at best case, 1.08 V and
  85 C. The cause is that R2 is rhigh while ``Rd`` is rppd, so the second DAC's
  share of k2 and k0 moved with rhigh/rppd by up to 35 %. Fixed by switching
  ``Rd`` to a level set by an rhigh replica of R2.

x1 pulled low by the second DAC's mean current
  Driving ``Rd`` from ``vcm`` to the replica level put the second DAC's mean
  current through R2, which moved x1 down by up to 0.16 V at 12.5 % of full
  scale and brought it within 0.14 V of the rail. Fixed with an rhigh resistor
  from OTA2's virtual ground to ``vss`` that draws half of that current.

Top level
---------

Retime flop wired with clock and data swapped
  The kit's ``sg13g2_dfrbpq_1`` has the pin order Q, CLK, D, RESET_B, and the
  first netlist gave it the comparator output as its clock. The bitstream stayed
  at 0. Fixed in the netlist.

Comparator latch balanced at mid-rail in power-down
  The NAND SR latch is symmetric, and the transient's initial DC point left q and
  qb both at 0.49 V, where the latch draws 8.4 uA at ff. Silicon settles it from
  noise. The top-level benches now give q and qb an initial condition.

Latch-based clock gate in power-down
  The kit's ``sg13g2_lgcp_1`` keeps its clock input stage toggling with the gate
  closed and drew 91 nA at ff, 1.32 V and 85 C, which put the macro at 203.5 nA
  against 200 nA. Replaced by an AND gate, whose clock-side stage is held off by
  the low enable. The macro then draws 109.5 nA.

Whole-circuit transient stopping with "timestep too small"
  The modulator and wake-up transients stopped at a clock edge, 20 to 150 us
  in, at a different time for each set of options: trap or gear, sparse or
  KLU, other tolerances, with or without the pnpMPA devices. A test build of
  the kit's PSP103 source that prints any terminal voltage above 3 V or any
  NaN showed the cause. The kit's MOS models have no voltage limiting, so a
  Newton step taken across the comparator's regeneration or a flip-flop's
  switching with a step of a nanosecond or more left the supply range by volts
  (up to 1e19 V), some device returned NaN, and ngspice hands the compiled
  models the last iterate, so every retry with a shorter step started from NaN.
  A comparator-and-flip-flop deck with ideal sources stopped the same way; the
  kit flip-flop alone did not. Fixed in the benches, not the circuit: a
  truncation-error factor of 1 and time-step marks after each clock edge
  (``benches/clock_steps.inc``), which start the step short where the
  comparator regenerates and the flip-flops switch. With marks up to 9.5 ns
  after the rising edge two of the three ss modulator runs still stopped: there the
  comparator regenerates 13 to 27 ns after the edge. With marks every 0.5 ns
  up to 27.5 ns, 100 us runs at tt and ss showed one or two excursions above
  3 V, within 0.5 us of the release from power-down, against 148 to 304 with the default factor. The
  earlier cure, a ``gmin`` of 1e-11 S, only moved the failure, and it stopped
  the operating point at ff, so it is gone. A bench at 256 counted cycles now
  takes about 240 to 265 s of CPU.

Wake-up range taken from too short a stretch
  The wake-up measurement takes each integrator output's steady-state range
  from the last half of a final window. At 12.5 % of full scale the idle
  pattern repeats over about 8 us, and a 15 us half left part of it out, so a
  settled run read as unsettled; at the corners the pattern's range also
  wanders over tens of microseconds. The window is now 40 us, the run 112.2 us,
  and the band is widened by a quarter of its span on each side.

Control logic and wake-up
-------------------------

Integrators running open for 1.5 us after their release
  With the comparator's clock started on the falling edge after ``rst`` fell,
  the first bit reached the DAC 1.5 us after the release, and ``fb`` was held
  low in reset. At 87.5 % of full scale ``x2`` fell to 0.11 V and the
  wake-up took 34.4 us at tt. The comparator's first edge is now the one that
  releases ``rst``, and only ``pd`` holds ``fb`` low, so the first decision
  is taken with the second DAC in its resting state. The wake-up at tt is
  then 9.3 us at both levels (the release of ``rst``).

Wake-up of 24.9 us at ss, 1.08 V, -20 C and 87.5 %
  In reset the sensor's current flows through the first integrator's reset
  switch, so ``x1`` starts above ``vcm`` by the input current times the
  switch's resistance, and ``x2`` below it. With the switch at 0.3/2 um that
  was 0.11 V and 0.054 V at ss, -20 C and 87.5 %; the loop then ran ten ones
  in a row, ``x1`` left its steady-state band at 24.9 us, and the other five
  cases woke within 9.3 to 12.5 us. Three attempts, each run as ``wakeup``
  at the three corners and both levels on the extracted core:

  1. The comparator's first edge releasing ``rst`` (above): 24.9 us at ss
     and 87.5 %, the rest 9.3 to 12.5 us.
  2. The switch at 0.6/2 um: ``x1`` starts 0.045 V above ``vcm`` and that
     case wakes in 10.3 us, but at 12.5 % the loop now takes its first
     pattern late, 15.1 us at tt and 19.8 us at ff.
  3. The switch at 0.45/2 um (27 to 36 kOhm): every case within 16.1 us,
     the longest at ss and 12.5 %. This is the circuit.

  The loop's first lock to its pattern moves by several microseconds with
  its starting point, and the wake-up row has less margin at 12.5 % than
  the single figure suggests. In reset the first integrator's loop keeps
  63.4 degrees at ff, 1.32 V and 85 C with the 0.45 um switch (64.2 with
  0.3 um; the ``int1_loop`` deck with ``rst`` high, run outside CI).

Kit-cell logic that stopped the wake-up transient
  With the logic as its kit-cell netlist, ngspice stopped with "timestep too
  small" 20 to 350 ns after ``pd`` fell, where the switched supply comes up
  and where the logic's reset ends, at every corner. Time-step marks down to
  0.1 ns, a relative tolerance down to 1e-4, a slower header and a buffer
  that sharpens the delayed reset each moved the stop without removing it.
  The flops' reset now comes straight from an always-on gate (active low),
  which is right for the power-up in any case, and ``wakeup`` runs the logic
  co-simulated, as ``modulator`` does. ``powerdown`` runs the kit cells.

Co-simulated logic that never started
  Given the compiled RTL by its absolute path, d_cosim reported no ports
  ("mismatched XSPICE/co-simulator input counts: 2/0") and the logic stayed
  in reset. A deck written by a script now links the file into its run folder,
  as signoff does for its own decks.

DAC
---

Output resistance of 0.40 GOhm at ss, 85 C and 1.08 V
  P2's drain-to-well junction was forward biased by Vsg2 - Vds2 when P0's Vds
  was 0.35 V hot. Fixed by a larger reference resistor (Vds 0.27 V hot) and
  2 um steering switches.

Boost amplifier's input pair out of saturation at ss and 85 C
  Its drain-source voltage was 0.10 V. Fixed with wide PMOS loads and longer
  input devices.

Boost phase margin of 46 degrees at ff
  The mirror pole of the larger loads lowered it. Fixed with a 1.4 pF Miller
  capacitor and a 60 kOhm rhigh nulling resistor.

Servo margin measured in an unstable opened loop
  Opening the servo at the dump device's gate left its Miller capacitor in a
  positive loop. The break was moved to the servo's input.

Steering charge of 0.33 fC
  With the buffer and inverter fed by a 2 ns ramp, the skew of their switching
  thresholds set the charge. With the real flip-flop and driver chain it is
  0.02 to 0.12 fC. The charge is set by driver skew, not by the DAC.

Gate tunnelling in the trim stacks
  The gate-to-drain current grows with the square of channel length, so stacks
  of mirror-sized units leaked more than their own current and the 0.25 % leg
  went negative at ff. Fixed with small stack units of the same aspect ratio.

Noise of 3.7 pA/rtHz with P0 and P1 in triode
  The boost amplifier's noise reached the output through P1's output
  conductance. Fixed by moving P0 and P1 into saturation (unit 1/50 um).

Noise of 1.08 to 1.11 pA/rtHz with undegenerated P0 and P1
  P0 and P1 at 0.3 V of overdrive gave 0.53 pA/rtHz of channel noise each and
  0.40 of flicker each, and the boost amplifier's input pair and load 0.41
  together, against the row's 0.9. The noise of a current source falls only
  with the voltage it is given, and P1 had no more. The following attempts
  were run on the schematic with the ``noise`` deck's circuit; the figures
  are band averages.

  #. 60 kOhm of rppd degeneration on each side, P0 and P1 of 4 um / 8 um
     units, narrow units for the trim legs: 0.92 pA/rtHz at tt and 1.02 at ff
     and 85 C. P1 sat 0.08 V into triode at ss, 1.08 V and 85 C, and the trim
     was not monotonic at code 16 (see the trim legs below).
  #. 75 kOhm, 6 um / 12 um units: 0.72 at tt and 0.80 at ff, but the output
     resistance fell to 1.00 GOhm at ss, 1.08 V, 85 C and 0.60 V out, with
     P2's drain 0.075 V above its well.
  #. Weak inversion instead (12 um / 6 um units): 0.99 at tt and 1.23 at ff,
     because the lower source-gate voltage took drain voltage from P1 and its
     larger output conductance let the boost amplifier's noise through.
  #. 68 kOhm, 6 um / 12 um units, the boost amplifier's input pair and load
     at four times the area, P2 of 20 um / 0.3 um: 0.72 at tt, 0.66 at ss and
     -20 C, 0.81 at ff and 85 C, with 1.74 GOhm of output resistance at ss,
     1.08 V and 85 C. This is the circuit.

Output resistance lost to a wide cascode
  P2 at 40 um / 0.3 um had a lower source-gate voltage, but at 80 um it gave
  half the output resistance at 0.60 V out hot. The drain-edge junction of P2
  leaks into the driven well, and setting the drain area and perimeter to zero
  changed nothing, so the gate-edge part, which grows with the width, sets it.
  P2 is 20 um wide.

Trim legs that carried more than their share
  With 0.5, 0.25 and stacked 0.25 unit widths for the small legs, code 16 lay
  0.04 to 0.09 % below code 15 over the corners, and with half-size units in
  the stacks still 0.08 to 0.12 % above. Legs built from full units in series
  give steps of 0.246 to 0.282 % at the three corners, and 0.180 to 0.302 %
  over the 30 mismatch samples (``dac_trim`` in the CI run of revision
  2d2b9ea, extracted core).

Steering charge above 0.3 fC on one sample at ss
  The project's row holds the charge exchanged with ``iin`` per rising step
  of ``bit`` to 0.3 fC on every mismatch sample. On the extracted core sample
  6 at ss reads 0.324 fC (the first circuit's worst was 0.220 fC). Without
  mismatch the charge is -0.09 fC at ss and +0.09 fC at ff, and the samples
  spread by about 0.1 fC. Tried, each with 10 samples at every corner on the
  extracted core: the servo's input pair at four times the area (0.314 fC,
  and the servo's margin fell to 48 degrees); steering switches of
  4 um / 0.26 um (0.47 fC at ff) and 3 um / 0.2 um (0.38 fC at ff, from a
  larger systematic part); P2 at 16 um / 0.25 um and at 12 um / 0.2 um
  (0.311 and 0.318 fC); ``bit`` and ``bitb`` from both outputs of a flop
  through equal buffers (systematic part 0.13 fC at ss). None cleared sample
  6, whose charge does not follow the steering node's capacitance, so the
  circuit is unchanged and the row stays open at 0.324 fC.

Operating points that did not converge
  Trim codes, output levels and mismatch samples started from scratch failed to
  converge at ff. Fixed with ``.nodeset`` on the DAC's inner nodes.

Power-down current of 73 nA at ff and 85 C
  The NMOS threshold there is about 0.13 V. Fixed with long NMOS mirrors behind
  one source switch, and stacked reference switch and clamp.

Integrators
-----------

OTA1 gain of 53 dB
  A simple mirror load was too weak, because the NMOS intrinsic gain is 30 to 50
  and R2 loads the output stage. Fixed with a self-biased cascode mirror.

Input clamp leaking 8 nA at ff and 85 C
  The clamp's source at ``vss`` leaked and moved x1 by 86 mV. Fixed by returning
  the clamp to the inverse of ``pd``, so it is reverse biased in operation.

Cascode collapse at ff
  A wide output device left the cascode's drain at 0.20 V and the gain fell to
  46 to 58 dB. Fixed by narrowing it to 8/2 um.

Loop unstable with a small sensor capacitance
  A nulling resistor of 50 to 70 kOhm gave 5 to 9 MHz but no margin below 1 pF
  of sensor. Fixed with 1.2 pF and 30 kOhm.

Strong reset switch
  It put the 10 pF sensor on the output and left 47 degrees in reset at ff.
  Fixed with a weak switch of 40 to 55 kOhm.

Resistor lengths 10 % off
  The kit subtracts its width offset inside the model, so the effective width
  is 0.42 um for rhigh and 0.512 um for rppd at a drawn 0.5 um. The lengths are
  computed from those widths.

Offset of the replica level
  A pair folding into an NMOS mirror put the level's feedback node 42 mV off
  ``vcm``, because the NMOS Early voltage near 0.25 uA is about 1.4 V. Fixed with
  a two-stage amplifier whose mirror runs at equal current density.

Replica level loop margin of 54 degrees
  The charge drawn by ``Rd`` at each edge also kicked the level's feedback node
  by 105 mV. Fixed with a capacitor across the rppd resistor and a larger nulling
  capacitor. An rppd nulling resistor cost up to 50 degrees at ff through its
  distributed capacitance, so it is rhigh.

Comparator and bias
-------------------

Beta multiplier that never started
  A wiring slip left the wide device's drain on a floating net. Fixed.

Bias power-down current of 75 nA at ff
  The wide NMOS leaked through the pull-up of the PMOS gate line. A short cut
  switch brought it to 3.8 nA. Long NMOS devices leak more than minimum-length
  ones at ff and 85 C, so every device that blocks the supply is 0.13 um long.

Start-up held on for 4 to 12 us
  A weak discharge device left the kick on with a threefold current overshoot.
  Making it a core unit fixed it.

Supply sensitivity of 7.6 %
  In weak inversion the NMOS loses about 6 % of its current per 100 mV of drain
  voltage. Fixed by cascoding the wide device (1.4 % over 1.08 to 1.32 V).

Comparator offset from kickback
  A fast tail kicked x2 much harder than ``vcm``, which gave over 10 mV of
  systematic offset. A smaller input pair and a long foot device fixed it.

Comparator repeating its last decision at ff
  With the latch input on the upper device of the NAND stack, the latch's load
  depended on q. Moving it to the lower device fixed it.

Model, trim and records
-----------------------

Model comparison aligned to the wrong release
  ``model_match`` first started the model's 19 settling cycles from a release
  of ``rst`` at 12.5 us, as in an older modulator run, while the circuit now
  releases it at 11.5 us. The bench's own check of ``x1`` around the release
  stopped that run at tt. The release edge is now 11.5 us, and the check stays.

Trim density that could not tell neighbouring codes apart
  A plain count of 256 bits at 25 and 75 % read 0.250000 and 0.753906 at both
  code 15 and code 16 on transistors at tt, which gives -0.775 % for both.
  The triangular window separates them (-0.266 % and -0.024 %, ``make trim``).

Overload recovery read as never settled
  At half scale the loop's pattern alternates between a narrow and a wide
  swing of ``x1`` every 20 to 40 us, so a band taken from the last 30 us
  rejected the wide swing at tt. The band is now taken from the last 40 us of
  an 80 us final window, and the recovery time does not change between final
  windows of 60, 80 and 100 us.

Drawn leaves
------------

These notes come from the leaves' own configurations (``signoff run`` on
``signoff/LEAF.toml``) and from ``signoff sim`` runs of ``dac_steer`` on
``signoff/vibsig.toml`` at ss with its 10 mismatch samples, the DAC core and
periphery extracted.

Steering charge of 1.52 fC with the bit lines under the periphery's row
  The first drawing of the periphery ran ``bit`` and ``bitb`` as the last of
  its tracks, along the whole row, with some 16 fF on each, and the steering
  charge at ss came to 0.13 to 1.52 fC (0.16 fC at most with the periphery's
  schematic). Taking every coupling to ground left 0.59 fC, so the lines'
  load, not a coupling into ``iin``, set most of it. The drivers now sit
  beside the steering pair and the bit lines are the first tracks, about
  1 fF each, which gave 0.68 fC.

Steering charge of 0.68 fC from bit and bitb side by side
  The two lines on neighbouring tracks coupled by 1.9 fF. With that coupling
  alone taken to ground the charge fell to 0.39 fC. ``vss`` now runs between
  them, and ``bitq``, which rises with ``bit``, beside ``bit``. That gave
  0.32 fC.

Steering charge of 0.96 fC from the long bit line
  The plan's 550 um of ``bitq`` from the retime flop (110 fF) slowed the edge
  into the bit drivers, and the charge at ss rose to 0.96 fC with the flop on
  the line, and to 0.52 fC with a buf_2 after it. Two inverters in the
  periphery to restore the edge gave 0.37 fC, and a buf_8 at the line's start
  0.28 fC, so the line is driven by a buf_8. With the deck's operating point
  mended (below) the charge reads 0.14, 0.21 and 0.37 fC at tt, ss and ff.
  Every ff sample carries a systematic part that the periphery's schematic
  shows too, so the steering row stays open.

Power-down current of 227 nA from the bit line's buffer
  On ``vdd`` the buf_8 leaked 33 nA at ff, 1.32 V and 85 C (``powerdown``,
  227 nA against 194 nA with a buf_2). It now sits on the logic's switched
  supply, which is off in power-down, and a small NMOS in the periphery,
  gated by ``pd``, holds the line low there. The row reads 182.9 nA.

Steering deck without an operating point on some samples
  With the periphery extracted, one or two of the ten samples at ss stopped
  at the operating point, singular at the cascode's pnp and inside the core,
  and which ones moved with every change to the periphery. A node shunt of
  100 GOhm, as in the modulator deck, and a start value for the steering and
  dump nodes, as in the trim deck, find every sample's point.

First integrator's margin lost to wiring
  The first extraction gave 63.6 degrees at ff against 65.6 degrees on the
  schematic. With every coupling removed it read 65.6 degrees, so the wiring
  cost about 1.7 degrees, about 0.9 of them from ``d2`` and 1.0 from the
  cascode's gate lines. Spreading those verticals from 0.8 to 1.4 um and
  moving ``pb`` to Metal4 gave 63.9 degrees.

First integrator's mirror units not merged in LVS
  The mirror's units were drawn as separate cascode-over-mirror stacks with
  each side's middle node left open between them, so the units could not
  merge. Metal2 links between the two rows join them.

Comparator regenerating in 35.8 ns at ss
  ``setb`` and ``resetb`` ran side by side on Metal3 for 18 um, 2.7 fF
  between the two regeneration nodes, against 20.7 ns on the schematic.
  ``resetb`` now runs over the PMOS row, 2.35 um from ``setb``, which leaves
  0.56 fF and 28.3 ns. The whole-circuit decks place their time-step marks
  at ss up to 31.5 ns after the rising edge to cover it.

Comparator input shorted to its regeneration node
  The kit's gate poly runs 0.18 um past the active, so two rows 0.3 um apart
  joined gates. The rows are now 0.6 um apart.

Bias start-up measured as never settling
  The ``pd`` and ``pdb`` lines ran beside the PMOS gate line, about 0.6 fF
  each. The ``pd`` edge moved the gate by about 30 uV, and the output devices
  turned that into a 2.7 % current step before ``pd`` reached 10 %, where the
  start-up window ends. ``pd``, ``pdb`` and the kick now run on the lower
  tracks, with the gate line's own neighbours quiet.

Device probes lost in extraction
  ``bias_startup``, ``wakeup`` and ``powerup`` read currents of named devices
  inside the bias and the periphery, which the extracted netlists renumber.
  The bias's currents are now read from bench copies of its devices, whose
  gates and drains are copied by unity-gain sources, and the DAC's current in
  ``wakeup`` from the drop across its output-side degeneration resistor.

Whole-circuit runs 25 % slower with the second integrator's segments
  The second integrator's matched resistors are drawn as 269 equal
  segments, which put some 550 nets into every whole-circuit transient, more
  than all other leaves together. In the first CI run with every leaf
  extracted the ``modulator`` runs took 440 to 500 s of analysis at tt and
  760 to 930 s at ss, and the run took 30.5 minutes. The simulated netlist
  now joins each chain of segments into one resistor of the chain's length,
with the inner nodes' capacitance moved to the chain's ends
(``vibsig/extracted.py``); the leaf's own configuration still simulates
every segment. The joined resistors leave out the contact heads at the
joins, about 2 % of each chain and the same share for every chain, so the
loop's ratios are kept. With the chains joined the CI run of revision
9d832fc took 31.2 minutes, and the level generator's loop read 53.6 degrees
at ss against the project's 60, because its chains' spread capacitance now
sits at their ends (65.9 degrees on every segment, in the leaf alone).
Sections of at most eight segments gave 64.9 degrees there, but in the CI run
of revision b49730e five whole-circuit transients stopped with "timestep too
small" (the modulator at tt and 50 % and at ss and 25 %, a wake-up at tt, a
model comparison at ss), so the whole chains stay and the level loop's row
is open.

Planted fault whose build broke another's
  The two servo faults rebuild the periphery's layout side by side, and the
  kit's cell library writes and deletes its preprocessed modules in the
  temporary folder under fixed names, so one build's import found the other's
  file gone. Each layout script now gives the library a temporary folder of
  its own.

Modulator stopping 10 ns after a rising edge at tt
  With every leaf extracted, the ``modulator`` runs at tt and 50 and 75 % of
  full scale stopped with "timestep too small" 10 to 11 ns after a rising
  clock edge, at 158.5, 184.5 and 286.5 us, while the same runs with the
  comparator or the second integrator as its schematic ran through. Time-step
  marks every nanosecond from 10 to 21 ns did not help. A junction gmin of
  1e-11 S, as in the power-up deck, runs both cases (268 and 252 s of
  analysis).
