Run times
=========

Measured on this machine, 8 cores, in the CI run of ``.ci/run`` on a fresh
clone of revision 034f772 with an empty HOME: ``signoff run`` on
``signoff/vibsig.toml`` ran its simulations 8 at a time, each ngspice on one
thread. Every run simulated the schematic netlists; no layout exists yet.

Whole CI run: 12 min 8 s of wall time and 94 min 17 s of user CPU time (build,
135 pytest cases, then ``signoff run``). The spec check took 712 s of it and
the planted fault 9 s.

Each bench's time a run is taken from the file times of its run folders in
that run, from the deck's writing to the last file written, with 8 runs
sharing the machine. A single-threaded run's wall time there is close to its
CPU time; the ``modulator`` and ``wakeup`` rows below were also checked alone
with ``time signoff sim`` at one corner.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in CI
     - median a run (s)
     - longest (s)
   * - ``modulator`` (256 counted cycles, 317 us)
     - 11
     - 259.5
     - 277.9
   * - ``wakeup`` (112.2 us)
     - 6
     - 88.7
     - 89.7
   * - ``dac_steer``
     - 30
     - 32.3
     - 34.8
   * - ``dac_trim`` (32-code search a sample)
     - 30
     - 26.9
     - 112.8
   * - ``comp_check``
     - 3
     - 16.1
     - 16.5
   * - ``int2_step``
     - 3
     - 6.8
     - 7.2
   * - ``powerdown``
     - 2
     - 6.4
     - 6.5
   * - ``dac_rout``
     - 14
     - 3.2
     - 10.1
   * - ``dac_loop``
     - 3
     - 2.5
     - 2.7
   * - ``bias_startup``
     - 3
     - 1.9
     - 2.0
   * - ``noise``
     - 3
     - 1.9
     - 3.6
   * - ``int2_loop``
     - 3
     - 0.9
     - 1.0
   * - ``int1_loop``
     - 3
     - 0.8
     - 0.8
   * - ``int2_level``
     - 3
     - 0.5
     - 0.7
   * - ``bias_zero_state``
     - 1
     - 0.3
     - 0.3

Alone, ``time signoff sim`` gave 246 s of user CPU for ``modulator`` at tt
and 50 % of full scale, 247 s at ff and about 264 s a run at ss; ``wakeup``
took about 94 s a run at ss. The ``modulator`` bench stays under its bar of
5 CPU-minutes at 256 counted cycles, with little to spare at ss.

Most of a ``modulator`` run is its 117,000 to 125,000 time points (CI run
above) at about 2.2 ms each, for some 230 MOS devices. A tt run at 12.5 % with
marks only at 0.5 to 10 ns spacing up to 50 ns after the edges took 74,774
points, so the dense marks over the comparator's regeneration window add some
40 % to the count; with dense marks only up to 9.5 ns, two of the three ss runs
stopped (see the design failures).
