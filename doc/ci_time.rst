Simulation cost in CI
=====================

The CI budget follows from the cost of one simulated nanosecond of the
extracted line, measured rather than extrapolated from a small deck.

Measurement
-----------

We took the tt deck that ``signoff run signoff/dll500_sky130.toml`` wrote for
the line bench, with the extracted cells it includes (stacked-row layout with
the head in two rows, 226 devices and 352 parasitic capacitors), set VCN to
0.72 V and replaced the control block by one ``tran 5e-12 20n`` with one
thread. ngspice 45 ran it on the CI machine while other simulations shared
its cores.

.. list-table::
   :header-rows: 1

   * - Netlist
     - CPU time for 20 ns
     - CPU seconds per simulated ns
   * - Extracted line (tt)
     - 19.6 s
     - 0.98
   * - Schematic line (tt)
     - 9.0 s
     - 0.45

Extraction roughly doubles the cost, because every tap net and every stage's
hs and ts carry coupling capacitors.

Bench lengths
-------------

One run of the line bench simulates about 410 ns: eight search steps of
5.6 ns, six settled trim runs and the settled run at the VCN found, each
45.6 ns (20 periods of settling and the measured period), the predicted run
of 5.6 ns, four runs at the line's own frequency at the fast end (about 27 ns
together) and 12.6 ns at the slow end. The bench steps by 10 ps. In a 45.6 ns
run of the extracted line at tt a 10 ps step took 25.3 CPU seconds against
38.5 s with 5 ps, and moved the crossings of taps 0, 4 and 8 by at most 2 ps.
A run of the bench therefore costs about 270 CPU seconds.

The dll500_sky130 configuration runs the bench at three corners, 40 mismatch
samples at tt and three corners again for the fault, about 46 runs or
12400 CPU seconds. signoff runs them side by side. The wall time that .ci/run
prints at its end is the figure to watch as benches are added. In the
thirteenth sign-off run of dll500_sky130, with the stage of finding B15, the
spec check took 504 s of wall time and the fault check 80 s. The
clean-clone CI run of the same code took 928 s from start to end, with 446 s
in the spec check.

After the generator was split into one file per cell, with the same decks and
the same figures, the clean-clone CI run took 1075 s from start to end, with
495 s in the spec check and 106 s in the fault check. The steps before the
sign-off were not timed one by one, so the cause of the 147 s more than the
earlier run is not known.
