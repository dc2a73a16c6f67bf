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

.. list-table::
   :header-rows: 1

   * - corner
     - linearity_ps
     - span_ps
     - step_ps
     - code_gain
     - held_margin_mv
     - held_headroom_mv
     - history_ps
     - first_transition_v
   * - tt
     - 2.00
     - 637
     - 10.48
     - 60.7
     - 178
     - 235
     - 0.36
     - 0.414
   * - ss_cold
     - 1.93
     - 686
     - 15.69
     - 43.7
     - 185
     - 129
     - 0.32
     - 0.373
   * - ff_hot
     - 1.94
     - 589
     - 6.98
     - 84.4
     - 180
     - 332
     - 0.78
     - 0.422

The step is read from the array's second stage, which the bench hangs on the comparators as
their real load. It follows the supply and the MOS corner far more than the converter span,
so the code gain moves from 61 at tt to 44 at ss_cold and 84 at ff_hot, against the +11% and
-9% the plan accepts from the supply alone.

Held node with crossed corners
------------------------------

``make review-crossed`` runs the same bench with slow MOS against low resistors and fast MOS
against high resistors, which sign-off does not reach.

.. list-table::
   :header-rows: 1

   * - corner
     - held_margin_mv
     - held_headroom_mv
     - trip_v
     - linearity_ps
     - first_transition_v
   * - ss MOS, low R and C, 1.08 V, -20 C
     - 194
     - 118
     - 0.391
     - 1.67
     - 0.313
   * - ff MOS, high R and C, 1.32 V, 105 C
     - 168
     - 350
     - 0.442
     - 2.05
     - 0.487

Both held-node limits hold with the corners crossed. The first transition moves by about
+-9 LSB there, against the +-7 LSB offset budget, which binds nothing.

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
the 20-minute budget. The channel bench therefore runs the ramp as four segments of 16 or 17
samples, each from its own operating point with two warm-up cycles, sharing its last sample
with the next segment. Four segments run at a time for each corner. With the delay line
converting, a cycle costs more than in the timing run, and a segment of about 21 cycles took
30 to 55 minutes on the loaded machine during a whole sign-off run (all three corners and the
wake runs at once, 14 simulations on 8 cores). That is over the 20-minute budget for one run
and keeps a whole sign-off run over an hour, which stays open in signoff/pending. A segment
cycle costs 80 to 100 s of CPU with the delay line converting and the encoder in d_cosim.
To keep a whole run inside two hours, sign-off wakes the channel only near code 55. At
reltol 3e-3 a segment ran about 18% faster, but the ramp segments' operating point failed at
ss_cold, so they stay at 1e-3 and only the wake runs use 3e-3. The first sample of a segment read 4 codes low at ss_cold after
two warm-up cycles, which the ramp figures there include. The ff_hot operating point of the whole channel
did not solve by gmin or source stepping, even with nodesets from an operating point of the
bias alone. A transient operating point of 200 ns in 1 ns steps solved it in 56 s, and every
segment now starts that way.
