Release record
==============

``signoff run --release`` was run once on each configuration, on revision
32a4fc4 in this checkout, with ``make plots`` sharing the machine. Both
commands exited 0. Their output follows as printed, less the exit status.

``signoff/vibsig.toml`` gave SIGNOFF OPEN. One row does not pass:
``dac_steer_charge``, the project's own bound of 0.3 fC on the steering
charge, at 0.323 fC on ss sample 6. It stands in ``signoff/pending`` as out
of reach, with the four attempt records that the row names (titled
"Steering charge"). The
project's other open items in ``signoff/pending`` are its own and are not
rows of the command: the ``modulator`` bench's run time against 5
CPU-minutes (``modulator_cpu``) and the ``wakeup`` bench's co-simulated
logic (``wakeup_kit_cells``). No row was refused for any other reason.
``signoff/vibsig_dac_core.toml`` gave SIGNOFF PASS.

signoff/vibsig.toml
-------------------

::

    signoff 1.6c: vibsig (models, ihp-sg13g2); logs in build/signoff/vibsig
    N/A   rebuilt      no [[rebuilt]] view is listed
    N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the macro is a mixed-signal modulator; its specification rows judge the transistors and the behavioural model, not Liberty timing
    N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the macro is a mixed-signal modulator; its specification rows judge the transistors and the behavioural model, not Liberty timing
    N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the macro is a mixed-signal modulator; its specification rows judge the transistors and the behavioural model, not Liberty timing
    N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the macro is a mixed-signal modulator; its specification rows judge the transistors and the behavioural model, not Liberty timing
    PASS  lock         2 of 2 items passed, 0 s
    OPEN  spec         35 of 36 items passed, 1702 s
            fail dac_steer_charge: 0.323 fC (at most 0.3) at ss_1p08V_m20C sample 6; 30 values from 0.0018 to 0.323, 1 outside [open: unmet: 0.324 fC at ss_1p08V_m20C sample 6 against the project's 0.3 fC (extracted core); five recorded attempts on the servo, the steering switches, the cascode's size and the drivers did not clear that sample (Design failures, DAC)]
            note: dac_rout: the output resistance is a headroom figure, so each corner is run at both ends of the supply and temperature ranges
            note: sg13g2_buf_1, sg13g2_inv_1, vibsig_dac_rest: simulated from the SPICE netlist, with no layout extracted
            note: dac_well_forward: the source-to-well forward bias of the bulk-driven cascode is bounded at hot and fast
            note: vibsig_dac_rest: simulated from the SPICE netlist, with no layout extracted
            note: stretch row ratio_untrimmed, measured on the schematic: -0.5646913 (no limit) at tt_1p20V_27C, 3sigma of 10 samples; 6 values from -0.58757 to 0.42001
            note: stretch row rout_bulk_gain, missed on the schematic: 0.4679 (at least 1.2) at ff_1p32V_85C; 3 values from 0.4679 to 1.072, 3 outside
            note: function_tt: the transfer at the edges of the input range is shown at the typical corner; every corner runs the 25, 50 and 75% points
            note: vibsig_bias, vibsig_int1, vibsig_int2, vibsig_comp, vibsig_dac_rest and 6 more: simulated from the SPICE netlist, with no layout extracted
            note: active_power: active power is bounded at the typical corner
            note: vibsig_bias, vibsig_int1, vibsig_int2, vibsig_dac_rest: simulated from the SPICE netlist, with no layout extracted
            note: powerdown_current: the power-down current is bounded at fast, 1.32 V and 85 C
            note: vibsig_bias, vibsig_int1, vibsig_int2, vibsig_comp, vibsig_dac_rest and 14 more: simulated from the SPICE netlist, with no layout extracted
            note: vibsig_int1, vibsig_int2: simulated from the SPICE netlist, with no layout extracted
            note: vibsig_int1, vibsig_int2, vibsig_comp: simulated from the SPICE netlist, with no layout extracted
            note: sg13g2_buf_1, sg13g2_inv_1, vibsig_int1, vibsig_dac_rest: simulated from the SPICE netlist, with no layout extracted
            note: vibsig_bias: simulated from the SPICE netlist, with no layout extracted
            note: vibsig_dac_rest, vibsig_int1, vibsig_int2, vibsig_comp, vibsig_bias: simulated from the SPICE netlist, with no layout extracted
            note: stretch row sndr_stretch, met on the schematic: 78.74 dB (at least 77) at ff_1p32V_85C; 3 values from 78.74 to 79.58
            note: logic_bench: the self-checking bench runs the RTL, on which no transistor corner bears
            note: logic_reset: the reset test runs the RTL, on which no transistor corner bears
            note: logic_setup: the flow times the kit's slow and fast Liberty corners itself, with a 5% derate
            note: logic_hold: the flow times the kit's slow and fast Liberty corners itself, with a 5% derate
            note: logic_route: routing violations do not depend on a transistor corner
            note: sg13g2_inv_1, sg13g2_dfrbpq_1, sg13g2_buf_1, vibsig_int1, vibsig_dac_rest: simulated from the SPICE netlist, with no layout extracted
            note: dac_steer_charge is unmet and recorded as out of reach: doc/attempts/steering_servo_pair.rst, doc/attempts/steering_switches.rst, doc/attempts/steering_cascode.rst, doc/attempts/steering_drivers.rst
            note: stretch row bias_zero_state, met on the schematic: 0.000398041 nA (at most 1) at ss_1p08V_m20C
            note: vibsig_bias, vibsig_comp, sg13g2_inv_1, sg13g2_dfrbp_1: simulated from the SPICE netlist, with no layout extracted
            note: commands that simulate no corner: logic (the self-checking bench and the reset test run the RTL in Icarus, on which no transistor corner bears), logic_flow (the flow times the routed logic at the kit's slow and fast Liberty corners itself)
            note: the project's own commands, whose figures are taken as printed: dac_trim, model, model_match, logic, logic_flow
    N/A   goals        no [[goal]] has a bound
    PASS  faults       3 of 3 items passed, 235 s
    SIGNOFF OPEN vibsig (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

signoff/vibsig_dac_core.toml
----------------------------

::

    signoff 1.6c: vibsig_dac_core (analog, ihp-sg13g2); logs in build/signoff/vibsig_dac_core
    N/A   lef          no block is handed over with a LEF
    N/A   rebuilt      no [[rebuilt]] view is listed
    PASS  lock         2 of 2 items passed, 0 s
    PASS  pex          1 of 1 items passed, 2 s
            note: wire resistance is extracted only where parasitics = "rc"
    PASS  lvs          1 of 1 items passed, 2 s
    PASS  drc          1 of 1 items passed, 7 s
            note: density rules run only on cells with density = true
            note: antenna rules are not run
    PASS  spec         2 of 2 items passed, 31 s
            note: core_rout: the output resistance is a headroom figure, so each corner is run at both ends of the supply and temperature ranges
            note: decks with kit devices that are in no layout: core_rout (4)
            note: mismatch was not simulated
    N/A   goals        no [[goal]] has a bound
    PASS  faults       1 of 1 items passed, 3 s
    figures: vibsig_dac_core.area_um2=20567
    SIGNOFF PASS vibsig_dac_core: 6 passed; not applicable: lef, rebuilt, goals
