Planned floorplan
=================

The leaves are drawn, and the macro is not yet assembled. Until it is, the
wires between the leaves are estimated loads in the top level
``spice/vibsig.spice`` and in the DAC's wrapper ``spice/vibsig_dac.spice``,
and their values come from the placement below. The leaves' sizes are those
of their layouts as drawn (``make layout``); the digital section is the
control logic's routed block (106 um square, see the logic notes) with its
kit cells beside it.

.. code-block:: text

   y (um)
   240 +                         +----------+
       |                         | bias     |
       |                         | 80 x 80  |
   160 +--------------------+    +----------+
       | DAC periphery      |
       | 160 x 44      [ns] |                                             bitq runs along the top edge
   112 +--------------------+  +----------+ +----------------------+ +--+ +-------------+
       | DAC core           |  | int1     | | int2                 | |cp| | digital      |
       | 195 x 106     [P2] |  | 107 x 147| | 283 x 184            | |  | | section      |
       |                    |  | C1       | | C2, R2, Rz, Rd, level| +--+ | 130 x 106    |
     0 +--------------------+  +----------+ +----------------------+      +-------------+
       0                  195  200      307 312                  595 600  625          755  x (um)
           iin, iref pins on the bottom edge at the DAC's side; clk, pd, t0..t4, bs, ready at the far side

The signal flows left to right, so ``iin``, ``x1``, ``x2`` and ``q`` are
each one short wire between neighbours. The periphery sits on top of the
core with its steering pair at its right end, above the core's cascode P2,
so ``ns`` is short. The bias sits above the first integrator and feeds
``vcm`` as a star, the comparator's branch last. The macro comes to about
755 by 240 um.

Wire loads
----------

Each load is the wire's length times 0.2 fF/um, for a minimum-width line on
Metal2 or Metal3 with neighbours on both sides, or 0.25 fF/um for ``iin``,
which runs between ``vss`` shields. The lengths were taken with the second
integrator's first drawing, 308 um wide, so the lines that pass it
(``bitq``, ``vcm``, ``fb``, ``rst``) are some 25 um, or 5 %, longer than the
drawn cell needs.

.. list-table::
   :header-rows: 1

   * - net
     - route
     - length (um)
     - load (fF)
     - estimate before
   * - ``iin``
     - pin, first integrator's ``vin``, DAC periphery's ``iout``
     - 165
     - 41
     - 25
   * - ``x1``
     - first to second integrator
     - 30
     - 6
     - 15
   * - ``x2``
     - second integrator to comparator
     - 20
     - 4
     - 15
   * - ``vcm``
     - bias to the first integrator, the second and the comparator, a
       branch each
     - 560
     - 112
     - 40
   * - ``bitq``
     - retime flop's buffer to the periphery's bit drivers, along the top
       edge
     - 550
     - 110
     - 8 (then on ``bit`` and ``bitb`` each)
   * - ``fb``
     - digital section to the second DAC's driver in the second integrator
     - 230
     - 46
     - 10
   * - ``rst``
     - digital section to both integrators, along the bottom edge
     - 400
     - 80
     - 10
   * - ``q``, ``gclk``
     - comparator to and from the digital section
     - 10 to 15
     - 5
     - 5, 10
   * - ``ib_dac``, ``ib_int1``, ``ib_int2``
     - bias to the periphery and to each integrator
     - 220, 30, 120
     - 44, 6, 24
     - none
   * - ``ns``
     - core's cascode drain to the steering pair
     - 30
     - 6
     - 5 (inside the periphery)
   * - ``nx``, ``nw``
     - core's gate line and cascode gate to the periphery's switches
     - 110, 90
     - 22, 18
     - none
   * - ``ns0``, ``ibias``
     - core's boost tail and bias to the periphery's mirrors
     - 130, 170
     - 26, 34
     - none

``bitq`` is the one line whose load moved a figure. Its edge into the
periphery's drivers sets the skew of ``bit`` against ``bitb``, and with the
retime flop's buf_2 on 115 fF the steering charge at ss rose from 0.28 to
0.52 fC, so the line is driven by a buf_8 (see the design failures).

The block benches keep their own loads where they are larger than the
plan's (``x1``, ``x2``), and take the plan's where it is larger than their
own (``iin``, ``vcm``, ``fb``, ``bitq``).
