Run times
=========

Measured on this machine, 8 cores, in one run of ``.ci/run`` on a fresh
clone of revision a126b83 with an empty HOME. ``signoff run`` ran its
simulations 8 at a time, each ngspice on one thread, and the model's and the
model comparison's block decks 4 at a time inside their benches. The DAC
core was simulated as extracted, with its array's parallel units merged into
one device each and its dummies left out (``vibsig/extracted.py``); every
other block was its schematic netlist.

Whole CI run
------------

28 min 19 s of wall time and 11,745 s (195.7 min) of user CPU time, for the
build (the logic's netlist, the drawn core, its extraction and merged netlist, the rule
checks), then pytest (353 cases, 113 s) beside ``signoff run`` on
``signoff/vibsig.toml`` (its spec check 1453 s, its planted faults
210 s, which start while the spec check's last runs finish) and then on
``signoff/vibsig_dac_core.toml`` (DRC, LVS and ``core_rout``, under a
minute). The bar is 30 minutes.

The model, the model comparison, the logic's flow and the new planted
faults took the run from 119.7 CPU-minutes (revision 2d2b9ea) to 195.7, most
of it in the 90 runs of the ``dac_steer`` deck that they add (10 mismatch
samples at each corner in ``model``, in ``model_match`` and in the planted
fault's rerun of ``model``) and in ``model_match``'s transients. Before they
were added the steering deck was cut to four counted cycles after one
settling pattern, from a start two periods after time zero, in place of
eight cycles from four periods, which moved sample 6 at tt by 0.0008 fC and
cut its time by a third. Even so the whole CI run then took 30 min 40 s
(revision 73ed856). Three changes brought it under the bar, none in a
circuit or a limit:

- the steering deck runs on KLU, 8 % faster with the same figure to
  0.0001 fC (ss, sample 6);
- the model's block decks run four at a time, longest first, and
  ``model_match`` runs its transient beside them;
- pytest runs beside ``signoff run`` in ``make ci``.

Benches
-------

Each bench's time a run is taken from the file times of its run folders in
that CI run, from the deck's writing to the last file written, with 8 runs
sharing the machine, so a run's wall time there is close to its CPU time.
``model`` and ``model_match`` run several ngspice processes at once, so
their wall time is less than their CPU time.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in CI
     - median a run (s)
     - longest (s)
   * - ``modulator``
     - 11
     - 328.8
     - 745.5
   * - ``model_match``
     - 3
     - 577.5
     - 641.6
   * - ``dac_steer``
     - 30
     - 33.7
     - 77.2
   * - ``model``
     - 3
     - 296.2
     - 307.2
   * - ``wakeup``
     - 6
     - 147.1
     - 322.3
   * - ``dac_trim``
     - 33
     - 19.9
     - 21.9
   * - ``logic_flow``
     - 1
     - 174.2
     - 174.2
   * - ``dac_rout``
     - 14
     - 9.1
     - 11.4
   * - ``comp_check``
     - 3
     - 22.7
     - 25.0
   * - ``powerdown``
     - 2
     - 33.7
     - 36.2
   * - ``dac_bulk``
     - 3
     - 19.5
     - 20.4
   * - ``int2_step``
     - 3
     - 9.8
     - 10.1
   * - ``dac_loop``
     - 3
     - 5.6
     - 6.0
   * - ``noise``
     - 3
     - 3.5
     - 4.4
   * - ``bias_startup``
     - 3
     - 2.4
     - 2.6
   * - ``int2_loop``
     - 3
     - 1.3
     - 1.4
   * - ``int1_loop``
     - 3
     - 1.1
     - 1.2
   * - ``int2_level``
     - 3
     - 0.8
     - 0.9
   * - ``logic``
     - 1
     - 1.6
     - 1.6
   * - ``bias_zero_state``
     - 1
     - 0.5
     - 0.5

The flow of ``logic_flow`` took 68 s of CPU time on one core.

The ``modulator`` bench
-----------------------

The bar is 5 CPU-minutes a run at 256 counted cycles, with the extracted
core and the logic in place. ngspice's own analysis time (``rusage``, at the
end of each run's log) in that CI run, where the model's block decks shared
the machine with the later runs:

.. list-table::
   :header-rows: 1

   * - corner
     - levels
     - time points
     - analysis time (s)
   * - tt, 1.20 V, 27 C
     - 12.5, 25, 50, 75, 87.5 %
     - 61,052 to 66,690
     - 295 to 419
   * - ss, 1.08 V, -20 C
     - 25, 50, 75 %
     - 114,346 to 117,726
     - 453 to 744
   * - ff, 1.32 V, 85 C
     - 25, 50, 75 %
     - 62,668 to 64,556
     - 304 to 421

Two of the eleven runs meet the bar, and four more miss it by under 4 %;
the ss runs miss it by up to one and a half times. The time points are those of the CI run of revision 2d2b9ea,
where five runs met the bar on a less crowded machine. The bar stays open in
``signoff/pending``. The bench's time-out is 20 minutes, because an ss run
took 12.4 minutes while the model's decks shared the machine.

The logic is its RTL, co-simulated in Icarus through ngspice's d_cosim, in
``modulator`` as in ``wakeup``. With the logic as its 31 kit cells (about
500 MOS devices) a ``modulator`` run took 1212 s of user CPU against 478 s
co-simulated, at tt with the machine loaded by other runs, and ``wakeup``
stopped with "timestep too small" at every corner (see the design
failures). ``powerdown`` runs the kit cells, because their leakage is what
it measures.

Three cuts in time points and solver were made, none in the circuit. Before
them a ``modulator`` run at tt and 50 % took 521 s of user CPU with the
extracted core and the co-simulated logic (132,455 time points), with one
other run on the machine. The schematic core took 95 s and the extracted
core 103 s for the first 60 us, so extraction costs about 8 %; the digital
section's always-on gates, the switched supply and the co-simulation's
bridges cost about a third against the first circuit's digital cells. The
cuts:

- the time-step marks from 10 to 27.5 ns after each rising edge are placed
  only below 1.15 V, the ss corner's supply, because at tt and ff the
  comparator resolves within 6 ns and those marks made up half of all time
  points there;
- the counted cycles start at 30.5 us instead of 60.5 us, because the loop
  runs from the release of ``rst`` at 9.3 to 10.3 us;
- KLU, 8 % faster a time point here.

The ss runs keep twice the time points of the others because the
comparator regenerates for up to 21 ns there and the marks over that window
are what lets those runs finish (see the design failures).

With every leaf drawn
---------------------

Measured in three runs of ``.ci/run`` on fresh clones with an empty HOME,
8 cores, with every leaf simulated as extracted in the whole-circuit
benches and the six leaves' own configurations run one after another on one
core beside ``signoff/vibsig.toml``.

.. list-table::
   :header-rows: 1

   * - revision
     - simulated netlists
     - whole run
     - ``modulator`` analysis a run, tt / ss / ff (s)
   * - 41c90e3
     - every resistor segment of the second integrator (269)
     - 30 min 30 s, two tt runs stopped
     - 438 to 499 / 759 to 929 / 443 to 481
   * - 9d832fc
     - each resistor chain joined into one resistor
     - 31 min 10 s
     - 283 to 328 / 454 to 825 / 291 to 301
   * - b49730e
     - chains joined in sections of eight segments
     - 26 min 10 s, five transients stopped
     - not all runs finished
   * - 780d2c5
     - each resistor chain joined into one resistor
     - 28 min 1 s
     - the same netlists as 9d832fc
   * - 3253db2
     - each resistor chain joined into one resistor
     - 43 min 9 s
     - 438 to 589 / 792 to 1165 / 464 to 512
   * - 780b1cf
     - each resistor chain joined into one resistor
     - 46 min 27 s
     - 510 to 629 / 905 to 1248 / 535 to 579

Before the leaves were drawn the ``modulator`` runs took 282 to 392 s at tt
and 454 to 723 s at ss (revision aabcde3). With the netlists of revision 9d832fc,
which the project keeps, the whole run took 31 min 10 s once and 28 min 1 s
on revision 780d2c5, so it sits at the 30-minute bar with little margin. In that run
the whole circuit's spec check took most of it, its planted faults 210 to
294 s more, pytest 97 to 207 s beside it, and the six leaves' configurations
about 5 minutes on their one core. In the runs of revisions 3253db2 and
780b1cf, on the same netlists, the ``modulator`` runs took the same least and
greatest numbers of time points at each corner as in that of 9d832fc and 1.4
to 2.0 times its analysis times, so the machine ran slower, and the whole run
took 43 min 9 s and 46 min 27 s, over the bar. A run of revision 4b4505c
between them stopped at the bench's 20-minute time-out in the ss run at 75 %,
so the ``modulator`` bench now has 40 minutes.
