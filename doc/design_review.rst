Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the locked limits. They worked concrete cases by
hand and with an ideal-element loop, and simulated no circuit. A second reading
of the plan added three cases (S1 to S3). Each finding below is kept with the
test or run that covers it. Where that run is not built yet, the finding is
listed in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - At ff, 1.32 V and 85 C rhigh falls to 0.65 of typical and rppd to
       0.91, so G k1 rises to 1.9 times typical and k2/k1, k0/k1 fall. With
       the second DAC driven from the supply the ideal loop clips OTA2 and
       gives 64 to 69 dB.
     - serious
     - G lowered and the ratios centred. Centring alone left 75.7 dB in the
       worst passive crossing, so the second DAC is driven from a level set
       by an rhigh replica of R2 (see R1 below).
     - ``python3 -m vibsig.loop`` at the three corners and 32 passive
       crossings (at least 80 dB, x1 and x2 at least 0.2 V from either
       rail); ``modulator`` prints the x1 and x2 extremes at every corner.
   * - 2
     - Legs switched in parallel with P1 = P0 could only add current, so
       code 16 gave +4 % and no code corrected a strong sample.
     - serious
     - P0 is 25 units and P1 24. The 4 % leg is the 25th unit and the
       smaller legs are series stacks of 2, 4, 8 and 16 units.
     - ``dac_trim`` prints the ratio at codes 0, 16 and 31 and the picked
       code for each of 10 mismatch samples at every corner.
   * - 3
     - A 50 mV offset on 20 to 50 fF of steering node exchanges 1 to 2.5 fC
       with ``iin`` at each rising step, an even-order error.
     - serious
     - A servo of about 1 uA holds the dump node on ``iout``.
     - ``dac_steer`` at every corner, and with 10 mismatch samples as the
       project's own row ``dac_steer_charge`` (see S1).
   * - 4
     - Flip-flops clocked in power-down take 140 to 230 nA, and d_cosim
       draws no supply current.
     - serious
     - The clock is gated at the input by the inverse of ``pd``. The logic
       will run as its kit-cell netlist in ``powerdown`` and ``wakeup``.
     - ``powerdown`` at ff, 1.32 V and 85 C with the clock running and the
       logic as its kit-cell netlist on its switched supply.
   * - 5
     - In power-down ``fb`` sat at the supply and the sensor drew its
       current from ``vdd`` through the second integrator.
     - serious
     - ``fb`` is the NOR of the bit and ``pd``. ``iin`` and ``iref`` are
       clamped to ``vss`` in power-down.
     - ``powerdown`` with the sensor at 0 and 2 uA; ``wakeup`` at 12.5 and
       87.5 %.
   * - 6
     - P1's saturation voltage is largest hot, so the stack needs 0.54 V
       against 0.48 V at 1.08 V and 85 C, a case outside the three corners.
     - serious
     - The stack is re-split with P2 in weak inversion, and the boost
       amplifier's output stays saturated down to 0.3 V.
     - ``dac_rout`` at each corner at 1.08 and 1.32 V and at -20 and 85 C;
       ``dac_loop``.
   * - 7
     - A ``pd`` pulse shorter than a clock period was missed by the
       synchroniser.
     - minor
     - Asynchronous assertion and synchronised release.
     - ``tests/test_ctrl.py`` runs the RTL in Icarus and the kit-cell
       netlist in ngspice through pulses shorter than a clock period. The
       self-checking bench is not built yet.
   * - 8
     - An input above 2 uA rails x1 and ``iin`` collapses to a junction
       clamp, with about 26 us of recovery.
     - minor
     - The recovery time is to be stated in the datasheet from a
       ``make overload`` run at each corner.
     - Not built yet; comes with the corner work.
   * - 9
     - A DC slope cannot resolve 1 GOhm at 2 uA within the solver's
       tolerance.
     - minor
     - Output resistance is taken small-signal at DC points.
     - The measurement's own test on a 1 GOhm resistor fed by 2 uA.
   * - 10
     - With ``fb`` following the bit the loop runs away.
     - minor
     - ``fb`` is logically ``bitb``.
     - ``tests/test_loop.py`` (the wrong sign runs away) and ``modulator``
       at 50 %.
   * - 11
     - The swing claims hold only between 12.5 and 87.5 % of full scale.
     - minor
     - The claims are stated for that range, and the wake-up bench takes the
       steady-state range per input level.
     - ``wakeup`` at 12.5 and 87.5 %.
   * - S1
     - A sample with 20 mV of servo offset and switch threshold difference
       exchanges about 0.6 fC per rising step, about 3 dB of SNDR, while
       ``dac_steer`` ran only at corners and the model used the matched
       charge.
     - serious
     - ``dac_steer`` runs with 10 fixed-seed mismatch samples at every
       corner, and its largest magnitude is held below 0.3 fC.
     - The project's row ``dac_steer_charge``, open at 0.324 fC on one
       sample at ss with the extracted core (see the design failures); the
       whole-modulator mismatch run (``make mismatch``). The model is not
       built yet.
   * - S2
     - Powered up with ``pd`` low, the control logic's flops start in
       arbitrary states and ``ready`` can rise with the bias still off.
     - serious
     - ``pd`` must be held high until ``vdd`` is in range, as the pin table
       states.
     - ``make powerup`` (see the recorded runs).
   * - S3
     - The vertical PNP under the forward-biased cascode takes P2's source
       current to the substrate and follows Vsg(P2), which a MOS model alone
       does not show.
     - serious
     - The kit's pnpMPA, scaled to P2's source diffusion, is part of the
       DAC schematic.
     - ``dac_rout`` and ``dac_trim`` run with it in place.

Changes after the review
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Case
     - Severity
     - Change
     - Covering test or run
   * - R1
     - A level made by a current through an rhigh replica of R2 and driving
       ``Rd`` from ground to that level moves x1 down by up to 0.16 V at
       12.5 % of full scale, because the second DAC's mean current returns
       through R2. x1 then came within 0.14 V of the rail at 1.08 V.
     - serious
     - ``fb`` switches ``Rd`` between ``vcm`` and the replica level, and an
       rhigh resistor from OTA2's virtual ground to ``vss`` draws half the
       second DAC's current. x1 is then centred on ``vcm`` at half scale at
       every corner.
     - ``python3 -m vibsig.loop``; ``modulator`` prints the x1 and x2
       extremes.

Review of the landed circuit
----------------------------

Before the corners were closed, the first whole circuit was run outside CI
and the findings below were taken into the work. The runs were on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - C1
     - The input noise was 1.08 to 1.11 pA/rtHz against 0.9. By device, at
       tt: channel noise of P0 and P1 0.53 pA/rtHz each (47 % of the
       power), their flicker 0.40 each (27 %), the boost amplifier's flicker
       0.41 together (15 %), the rest 11 %.
     - serious
     - P0 and P1 degenerated by 0.14 V of rppd, in moderate inversion, with
       the boost amplifier's input pair and load at four times the area.
       Noise 0.66 to 0.81 pA/rtHz over the corners (see the DAC notes).
     - ``noise`` at every corner, the ``input_noise`` row.
   * - C2
     - The bulk drive lost to a well tied to P2's source: 0.23 times the
       output resistance at ss, 1.08 V and 85 C, because P2's drain rose
       0.09 V above its driven well at 0.60 V out.
     - serious for the stretch row
     - Not met. The degeneration for the noise row takes the headroom that
       P2 would need, and P2's drain ends 0.08 V above its well at ss,
       1.08 V, 85 C and 0.60 V out. The stretch row is printed with its
       figure at each corner.
     - ``dac_bulk`` (``rout_bulk_gain``); ``dac_rout`` prints
       ``drain_well_v``.
   * - C3
     - The trim steps were 0.28 to 0.32 % and code 16 lay 0.6 to 1.0 %
       below code 15, because the stacks of small units carried some 20 %
       more than their share.
     - serious
     - Every leg is built from full units and always conducts, with its
       drain steered to the output or to ``vss``. Steps 0.246 to 0.282 %
       at the corners (CI run of revision 2d2b9ea, extracted core).
     - ``dac_trim`` prints the least and greatest step; the project's rows
       ``trim_step_min`` and ``trim_step_max`` at every corner.
   * - C4
     - A -6 dBFS sine through the transistors gave 84.5 dB at tt but
       77.7 dB at ff, with the excess error largest in the lowest bins.
     - serious
     - Not reproduced: in ``make sine`` the same circuit gives 82.2 dB at
       ff, and the present one 84.5 dB at tt and 83.6 dB at ff, within
       0.5 dB of the ideal loop at ff. The cause of 77.7 dB was not found
       (see the loop notes).
     - ``make sine`` at tt and ff, and at ff on the first circuit.
   * - C5
     - Wake-up took 50 to 62 us: the integrators left power-down with no
       reset time and the loop started overloaded.
     - serious
     - The control logic holds the integrators in reset after the release.
     - ``wakeup`` at every corner, 12.5 and 87.5 %.

Review of the corners-and-core plan
-----------------------------------

The plan for the corners, the control logic and the drawn core was read in
one independent review against the specification, the plan and the circuit,
by hand calculation only.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - K1
     - Legs that share P1's degeneration lose their step by 1/(1 + gm R),
       and legs with resistors of their own need 46.5 MOhm in all.
     - serious
     - The legs share P1's source node and every leg always conducts, its
       drain steered to the output or to ``vss``, so its share is set by
       its size and not by gm R.
     - ``dac_trim`` at every corner: code 0 at -4.1 to -4.4 %, code 31 at
       +3.7 to +4.0 %; rows ``trim_step_min`` and ``trim_step_max``.
   * - K2
     - Degeneration and a drain kept below the well need about 0.53 V where
       0.47 V is left at ss, 1.08 V and 85 C.
     - serious
     - The binding rows come first. P2's drain ends 0.08 V above its well
       there, the output resistance stays above 1 GOhm and the stretch row
       is not met.
     - ``dac_rout``, ``core_rout``, ``dac_bulk``; the DAC notes' headroom
       table.
   * - K3
     - The DAC's gate node, slewed by the 2 uA reference alone, was missing
       from the wake-up budget.
     - serious
     - The node is now 80 units of 72 um2. The logic holds the integrators
       in reset while it settles, and ``wakeup`` prints the DAC's current
       error at the release of ``rst``.
     - ``wakeup`` at every corner (``dac_error_pct``).
   * - K4
     - ``dac_loop`` opened the boost loop in a private copy of the cell,
       which is never extracted.
     - minor
     - The amplifier's output and P2's gate and well are core ports joined
       outside the core, and the bench opens that join with Tian's probe.
     - ``dac_loop`` on the extracted core;
       ``tests/test_dac_loop.py`` holds the bench's joins to the DAC's.
   * - K5
     - The extracted core adds some 50 to 100 devices to every whole-circuit
       transient.
     - minor
     - The extracted netlist that the benches simulate has the array's
       parallel units merged into one device each and the shorted dummies
       dropped (``vibsig/extracted.py``); the circuit is unchanged.
     - ``modulator`` run time in the run-time notes.
   * - K6
     - A forward-bias row at every corner fails cold, where it does no harm.
     - minor
     - The project's row ``well_forward_hot`` runs at 85 C at every process
       corner, at 1.08 and 1.32 V.
     - ``well_forward_hot``.
   * - K7
     - ``core_rout`` swept at the cascode's drain stops short of the worst
       point, one switch drop higher.
     - minor
     - The sweep runs to 0.62 V, above the 0.618 V that 0.60 V out gives
       through the 18 mV switch drop at ss and -20 C.
     - ``core_rout``.
   * - K8
     - The retime flop kept driving the DAC with a stale bit while the
       integrators were in reset.
     - minor
     - The flop is held in reset while ``rst`` is asserted, and ``fb`` is
       the NOR of the bit and ``rst``.
     - ``wakeup``; ``powerdown``.

Review of the changed plan
--------------------------

The control logic and the DAC's headroom split changed the plan. Before the
change was built, one independent review, given only the specification and
the changed plan, worked cases through it with hand calculation and
single-device runs of the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - D1
     - The logic's nine flops leak 18.6 to 26.5 nA each at ff, 1.32 V and
       85 C, so the logic alone would break the 200 nA power-down limit.
     - serious
     - The logic runs on a supply switched by a thick-oxide header, its
       outputs are held by always-on gates, and its reset is released a
       few hundred nanoseconds after ``pd`` so the flops start reset.
     - ``powerdown`` at ff, 1.32 V and 85 C with the kit-cell netlist.
   * - D2
     - The leg switches sat outside the drawn core, so their drains and
       ``nb``'s wiring to them were never extracted.
     - serious
     - The switches and their inverters are in the core.
     - LVS of the drawn core; ``dac_trim`` on the extracted core.
   * - D3
     - The DAC's current was 2.5 % short when ``rst`` fell.
     - minor
     - The count stays at 8. ``wakeup`` prints the error at the release
       (-0.5 to -2.1 % over the corners and levels in CI), and the loop absorbs
       it.
     - ``wakeup`` (``dac_error_pct``) at every corner and both levels.
   * - D4
     - The headroom table held the degeneration at 0.14 V at every corner
       and left out the resistor corner.
     - minor
     - The DAC notes give the node voltages per corner with the ss corner's
       worst-case resistors. The passive crossings are run too.
     - ``dac_rout`` at every corner; ``make crossings``.
   * - D5
     - The current through the shared degeneration does depend on the code:
       a dumped leg carries 2 to 4 % more than a counted one.
     - minor
     - The statement is corrected. The steps stay within a fifth of
       0.25 %.
     - Rows ``trim_step_min`` and ``trim_step_max``.
   * - D6
     - The noise entry labelled gate shot noise would need 45 nA of gate
       current; the gate current is about 1 nA.
     - minor
     - It is the PSP model's induced-gate-noise source, and is named so.
     - ``noise``; the DAC notes.
   * - D7
     - A sub-nanosecond ``pd`` glitch can reset some flops and not others,
       and a power-up with ``pd`` low resets none.
     - minor
     - ``pd`` must be held high until the supply is in range and must be
       high for at least 10 ns, as the pin table states. The power-up
       bench shows both cases.
     - ``make powerup``.
   * - D8
     - ``pd`` rising while the clock is high shortens one comparator clock
       pulse.
     - minor
     - Harmless, because ``rst`` resets the bit at the same moment. The
       statement is corrected.
     - ``powerdown``; ``wakeup``.
   * - D9
     - Opening the boost loop with an L-C break would unload the amplifier
       from P2's gate and well.
     - minor
     - The loop is opened by Tian's double injection in the join, which
       keeps the load.
     - ``dac_loop`` at every corner on the extracted core.
   * - D10
     - The PNP in the rest cell repeats the MOS model's own source junction.
     - minor
     - Stated in the DAC notes: well under a nanoampere at 85 C.
     - None needed.
   * - D11
     - With 0.81 pA/rtHz of input noise at ff and 85 C the SNDR cannot
       reach the 77 dB stretch row there.
     - minor
     - An expected miss of a stretch row.
     - The model, when it is built.
   * - D12
     - After ``rst`` fell the integrators ran 1.5 us without feedback, and at
       87.5 % of full scale the loop took 34 us to recover (``wakeup`` at
       tt). Found in the first runs of the built logic.
     - serious
     - The comparator's clock starts one edge earlier, so its first edge is
       the one that releases ``rst``, and ``fb`` follows the bit while the
       integrators are reset, so the first decision starts the loop from
       its resting state. Only ``pd`` holds ``fb`` low.
     - ``wakeup`` at every corner and both levels.

Review of the drawn-macro plan
------------------------------

With the specification built and the DAC core drawn, the plan for drawing
the other leaves and assembling the macro was read in one independent review
against the specification, the plan, the netlists and the run times, by
reading only. Its cases were put into the work that followed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - M1
     - The wires between the leaves are drawn but never simulated. ``bit``
       and ``bitb`` would run some 300 um from the retime flop to the DAC's
       periphery, 30 to 60 fF each against the 8 fF estimate, and the skew
       of a buffer against an inverter on those loads sets part of the
       steering charge.
     - serious
     - The ``bit`` and ``bitb`` drivers are drawn in the periphery beside
       the steering pair, so only the retimed bit ``bitq`` runs long, and a
       buf_8 drives it because a weaker edge doubled the charge at ss. The
       loads between the leaves come from the planned floorplan. The
       assembled macro simulated as extracted is not built yet.
     - ``dac_steer`` at every corner with 10 samples, core and periphery
       extracted, ``bitq`` loaded by its planned 110 fF.
   * - M2
     - LVS of the drawn periphery would fail on its pnp stand-ins, which no
       MOS layout extracts, and four of its ports serve only them.
     - serious
     - The stand-ins are in the unlisted wrapper ``vibsig_dac.spice``, and
       the periphery has lost those ports.
     - LVS of ``vibsig_dac_rest`` in its own configuration.
   * - M3
     - CI would pass 30 minutes: the configurations ran one after another,
       and every extracted leaf adds nodes to each whole-circuit transient.
     - serious
     - The leaves' configurations run beside the whole circuit's, each on
       one core. Couplings under 0.1 fF are taken to ground except on
       ``iin``, ``x1``, ``x2``, ``vcm``, ``ns``, ``nw``, ``bit`` and
       ``bitb``, and the tt ``modulator`` run was timed with the leaves
       extracted.
     - The CI run recorded in the run-time notes.
   * - M4
     - The logic's LVS would pass against a netlist that no bench
       simulates, because the flow synthesises and repairs the logic
       itself.
     - serious
     - A formal equivalence check of the flow's final netlist against the
       RTL. Not built yet.
     - None yet.
   * - M5
     - The comparator's time-step marks at ss ended at 27.5 ns, while an
       extracted latch with more capacitance on ``setb`` and ``resetb`` can
       regenerate up to 30 % slower than its 21 ns.
     - minor
     - The drawn comparator regenerates in 28.3 ns at ss (``comp_check``,
       extracted), and the marks now run to 31.5 ns.
     - ``comp_check`` in the comparator's configuration; ``modulator`` at
       ss.
   * - M6
     - The second integrator's resistor bodies come to about 2,100 um, not
       900 um, once the rppd bodies are counted.
     - minor
     - The floorplan uses the second integrator as drawn.
     - The planned floorplan.
   * - M7
     - A periphery row that runs the core as its schematic mixes figures.
     - minor
     - The periphery's own servo bench feeds the steering node with a
       stimulus current and holds the core's nodes with sources.
     - ``servo_loop`` in the periphery's configuration.
