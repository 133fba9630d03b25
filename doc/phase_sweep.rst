Phase sweep
===========

The RX set is rotated in quadrants by quad[1:0] and delayed by fine[4:0], so the 128 codes 32 quad + fine step the phase of the RX switch gates against the TX set by one fine LSB at a time. Each quadrant's 31 steps must reach past 90°, or a channel phase near a quadrant wrap lies in a gap that no code reaches. `make phase-sweep` measures the phase of every code at tt, ss_cold and ff_hot on transistors. It runs outside CI.

The runs below loaded the clock path with the drawn core's earlier merged netlist, whose multi-finger cards held less gate capacitance than the drawn core (the failure notes, Cancellation on a core lighter than drawn), and were not made again on the present netlist.

Bench
-----

The phase_sweep bench builds the clock path of the top as the phases bench does: clk_div2 from a 1.56 GHz clock through 50 Ω, quad_rotate, fine_delay, one phase_and for each set and the core's final drivers and switches, with the banks held at the common mode. One channel steps through its codes in a single transient, 64 codes to a deck. Each code is held four periods of 1.282 ns, and six more after a change of quad, and is read over the last period it is held. The phase of a set is the 780 MHz fundamental of its four switch gates, each turned back by its quarter period, and the RX-set phase is the RX lag behind the TX set, from 0 to 360°. The period before the one read gives the drift, which shows whether the edges had settled. The bench also gives the delay of fine_delay at 780 MHz from ri to di and from rq to dq.

The bench has a [[bench]] entry in signoff/canceller.toml. No row reads it, so `signoff run` leaves it out. `signoff sim` runs it at one corner, and PHASE_SWEEP_CODES limits it to some codes, which is how the mismatch runs of fine_delay at code 31 are made (`--samples`). benches/phase_plot.tcl draws the figure from the three runs.

Results
-------

The run of `make phase-sweep` started on 2026-12-20 at 21:35 and ended at 22:17, on commit 3376aef, with the fine_delay whose snap devices finish every ramp (see the failure notes). The tree held uncommitted edits to the failure notes alone while it ran, which is why the figure names the commit as dirty. The LSB of a quadrant is its 31-step span over 31. A step is the phase of the next code in the order 0 to 127 and back to 0, less the phase of the code, so a quadrant wrap that overlaps gives a negative step. The largest gap is the widest space between neighbouring phases of all 128 codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - LSB
     - 31 steps
     - Largest step
     - Quadrant wraps
     - Largest gap
     - Drift
     - CPU
   * - tt
     - 3.86 to 3.94°
     - 119.5 to 122.2°
     - 4.28° (90 to 91)
     - −32.6 to −29.2°
     - 4.22°
     - 0.14°
     - 15.5 min
   * - ss_cold
     - 4.82 to 4.89°
     - 149.4 to 151.7°
     - 5.51° (7 to 8)
     - −62.6 to −58.2°
     - 5.20°
     - 0.42°
     - 10.8 min
   * - ff_hot
     - 3.30 to 3.42°
     - 102.4 to 106.0°
     - 3.95° (65 to 66)
     - −16.3 to −12.0°
     - 3.68°
     - 0.08°
     - 13.5 min

.. figure:: phase_sweep.png

   RX-set phase from code 0 against code, and the step to the next code at each corner (make phase-sweep, run of 2026-12-20 21:35, commit 3376aef).

Every quadrant spans more than 102° at every corner, so each wrap overlaps the next quadrant and leaves no gap. The carry of fine 15 to 16 steps 3.25 to 3.42° at ff_hot and 3.73 to 4.11° at tt, close to the LSB, and 2.49 to 3.00° at ss_cold, where it is the smallest step of each quadrant. The LSB at ss_cold is 1.45 times that at ff_hot, and the largest step of the sweep (5.51°) is at ss_cold. Quadrants 1 and 3, whose edges reach fine_delay through the odd branch of quad_rotate, span 2 to 4° less than quadrants 0 and 2.

The fine_delay before the snap devices (run of 2026-12-20 10:29, commit f2c88aa) stepped 3.53 to 3.69° at tt, 4.34 to 4.43° at ss_cold and 3.05 to 3.29° at ff_hot, spanned 94.4 to 101.9° at ff_hot, and stepped 5.58° at the carry of fine 15 to 16 at ff_hot.

Not run
-------

The sweep runs without mismatch. Mismatch of fine_delay is run at code 31 at tt only (6.4 and 6.8 ps of delay σ on the i and q paths, see the failure notes), and the phases bench covers fine 0 and 31 and one quadrant wrap with mismatch at every corner. The crossings of process, supply and temperature are not swept. Under KLU the operating point of the sweep deck fails at ss_cold, which is why the clock-path decks keep the sparse solver while the whole-circuit decks use KLU. The direct Newton iteration does not converge there, and gmin stepping under KLU stops on a singular matrix at an internal node of clk_div2. Whether it fails turns on small changes (an xref_r 0.2 µm longer makes it fail in a cell that passes), and the sparse solver converges in every case tried.
