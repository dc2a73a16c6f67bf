Review runs
===========

These runs back the design review findings. Each table names its bench, and every figure
is from the schematic netlist through ``signoff sim`` at the corner named, unless the run is
a make target. The corners are tt (1.20 V, 25 C), ss_cold (ss, 1.08 V, -20 C, resistors and
capacitors worst) and ff_hot (ff, 1.32 V, 105 C, best).

Sampler (R1)
------------

``sampler_ron`` forces the sampler to track 0.4, 0.6 and 0.8 V and reads the on-resistance
and the capacitance that the sampler adds to the top plate. The limits are 300 ohm and 20 fF.

.. list-table::
   :header-rows: 1

   * - corner
     - Ron at 0.4 / 0.6 / 0.8 V (ohm)
     - ron_max_ohm
     - top_parasitic_ff
   * - tt
     - 125 / 138 / 150
     - 155
     - 8.46
   * - ss_cold
     - 180 / 208 / 236
     - 244
     - 8.52
   * - ff_hot
     - 115 / 122 / 127
     - 130
     - 8.44

``sampler_boost`` runs clockgen and both samplers over several cycles and reads the largest
voltage between gate, source and drain of every bootstrap device (boost_vmax_v), gate to
substrate of the bootstrapped NMOS (boost_gate_max_v, which the inverted channel shields from
the oxide), the held history with the input alternating 0.4/0.8 V, and the track settling
error for a 0.8 V input after a top left near 0 V.

.. list-table::
   :header-rows: 1

   * - corner
     - boost_vmax_v
     - boost_gate_max_v
     - held_history_mv
     - track_settle_error_mv
   * - tt
     - 1.264
     - 1.819
     - 0.029
     - -0.24
   * - ss_cold
     - 1.309
     - 1.733
     - 0.0003
     - -0.50
   * - ff_hot
     - 1.352
     - 1.896
     - 0.401
     - -0.04

The ff_hot figure misses 1.32 V. Every pair above 1.326 V involves trk or trkb, which
overshoot the rails by 20 to 30 mV at their fast edges from clockgen. The bottom-plate
switches also see about 1.4 V at ff_hot when the floating plate dips 70 mV below vss at the
hold edge, and no bench counts them yet. Both stay open in signoff/pending.

Converter transfer (R3, R4, R6)
-------------------------------

``vtc`` steps the input from 0.4 to 0.8 V in 25 mV steps, two samples each, then alternates
between 0.4 and 0.8 V. The held margin is the held node at 0.4 V minus the comparator
replica's trip point, and the headroom is vdd minus the held node at 0.8 V.

VTC_TABLE

Held node with crossed corners
------------------------------

``make review-crossed`` runs the same bench with slow MOS against low resistors and fast MOS
against high resistors, which sign-off does not reach.

CROSSED_TABLE

Simulation time (R11)
---------------------

A two-cycle run of the whole channel without the encoder (20 ns, tt) was timed first.

.. list-table::
   :header-rows: 1

   * - options
     - wall time
     - time points
   * - SPARSE, reltol 1e-4, 20 ps step, with the encoder
     - 10 min 46 s, 3 min of it the operating point
     - not recorded
   * - KLU, reltol 1e-4, 20 ps step, with the encoder
     - 5 min 34 s
     - not recorded
   * - KLU, reltol 1e-3, 50 ps step, no encoder, tt
     - 101 s (66 s of transient)
     - 639
   * - KLU, reltol 1e-3, 50 ps step, no encoder, ss_cold
     - 70 s (43 s of transient)
     - 503

About 26 s a cycle at tt makes a 70-cycle ramp run for about 30 minutes on one thread, over
the 20-minute budget. The channel bench therefore runs the ramp as eight segments of nine
samples, each from its own operating point with two warm-up cycles, sharing its last sample
with the next segment. Three segments run at a time for each corner. A segment of 13 cycles
took 10 minutes at tt on the loaded machine. The ff_hot operating point of the whole channel
did not solve by gmin or source stepping, even with nodesets from an operating point of the
bias alone. A transient operating point of 200 ns in 1 ns steps solved it in 56 s, and every
segment now starts that way.
