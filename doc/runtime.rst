Run times
=========

Measured on this machine, 8 cores, in one run of ``.ci/run`` on a fresh
clone of revision 2d2b9ea with an empty HOME. ``signoff run`` ran its
simulations 8 at a time, each ngspice on one thread. The DAC core was
simulated as extracted, with its array's parallel units merged into one
device each and its dummies left out (``vibsig/extracted.py``); every other
block was its schematic netlist.

Whole CI run
------------

16 min 50 s of wall time and 7182 s (119.7 min) of user CPU time, for the
build (the logic's netlist, the drawn core, its extraction and merged
netlist, the rule checks), 233 pytest cases (88 s), ``signoff run`` on
``signoff/vibsig.toml`` (its spec check 874 s, its planted fault 8 s) and on
``signoff/vibsig_dac_core.toml`` (DRC, LVS and ``core_rout``, under a
minute). The bar is 30 minutes.

Benches
-------

Each bench's time a run is taken from the file times of its run folders in
that CI run, from the deck's writing to the last file written, with 8 runs
sharing the machine, so a run's wall time there is close to its CPU time.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in CI
     - median a run (s)
     - longest (s)
   * - ``modulator`` (256 counted cycles, 287 us)
     - 11
     - 304.3
     - 452.7
   * - ``wakeup`` (112.2 us)
     - 6
     - 119.2
     - 189.9
   * - ``dac_steer``
     - 30
     - 48.4
     - 57.0
   * - ``powerdown`` (kit-cell logic)
     - 2
     - 31.7
     - 32.9
   * - ``comp_check``
     - 3
     - 20.5
     - 22.0
   * - ``dac_trim`` (32-code search, a folder each)
     - 33
     - 16.7
     - 20.3
   * - ``dac_bulk``
     - 3
     - 16.1
     - 18.3
   * - ``dac_rout``
     - 14
     - 9.1
     - 14.1
   * - ``int2_step``
     - 3
     - 9.0
     - 9.9
   * - ``dac_loop``
     - 3
     - 5.6
     - 5.7
   * - ``noise``
     - 3
     - 3.5
     - 4.3
   * - ``bias_startup``
     - 3
     - 2.5
     - 2.6
   * - ``int2_loop``
     - 3
     - 1.2
     - 1.4
   * - ``int1_loop``
     - 3
     - 1.1
     - 1.1
   * - ``int2_level``
     - 3
     - 0.7
     - 0.7
   * - ``bias_zero_state``
     - 1
     - 0.3
     - 0.3

The ``modulator`` bench
-----------------------

The bar is 5 CPU-minutes a run at 256 counted cycles, with the extracted
core and the logic in place. ngspice's own analysis time (``rusage``, at the
end of each run's log) in that CI run:

.. list-table::
   :header-rows: 1

   * - corner
     - levels
     - time points
     - analysis time (s)
   * - tt, 1.20 V, 27 C
     - 12.5, 25, 50, 75, 87.5 %
     - 61,052 to 66,690
     - 281 to 321
   * - ss, 1.08 V, -20 C
     - 25, 50, 75 %
     - 114,346 to 117,726
     - 426 to 452
   * - ff, 1.32 V, 85 C
     - 25, 50, 75 %
     - 62,668 to 64,556
     - 288 to 303

Five of the eleven runs meet the bar; the ss runs miss it by up to half.
The bar stays open in ``signoff/pending``.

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
