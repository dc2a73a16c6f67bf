Review runs
===========

These runs back the design review findings. Each table names its bench, and every figure
is from the schematic netlist through ``signoff sim`` at the corner named, unless the run is
a make target. The corners are tt (1.20 V, 25 C), ss_cold (ss, 1.08 V, -20 C, resistors and
capacitors worst) and ff_hot (ff, 1.32 V, 105 C, best).

Sampler (R1)
------------

``sampler_ron`` forces the sampler to track 0.4, 0.6 and 0.8 V and reads the on-resistance
and the capacitance that the sampler adds to the top plate. The limits are 300 ohm and 20 fF,
held as rows of the project's own configuration (see Block rows in sign-off).

.. list-table::
   :header-rows: 1

   * - corner
     - Ron at 0.4 / 0.6 / 0.8 V (ohm)
     - ron_max_ohm
     - top_parasitic_ff
   * - tt
     - 128 / 142 / 155
     - 155.1
     - 8.46
   * - ss_cold
     - 184 / 214 / 244
     - 243.9
     - 8.52
   * - ff_hot
     - 117 / 124 / 130
     - 130.3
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

Block rows in sign-off (R1, R12)
--------------------------------

Three short benches carry rows of their own in sign-off. The limits come from the block
budgets of the architecture: the sampler's on-resistance at most 300 ohm over 0.4 to 0.8 V
and its top-node parasitics at most 20 fF, the bottom-plate switches opening at least 30 ps
ahead of the top switches, clockgen with its bootstrap drivers at most 0.20 mW at tt, and no
code mismatch from the encoder in d_cosim. Every figure below is from ``signoff sim`` on the
schematic netlist, with the solver settings that each deck now sets.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - sampler_on_resistance
     - sampler_ron.ron_max_ohm
     - at most 300 ohm
     - 155.1
     - 243.9
     - 130.3
   * - sampler_top_parasitics
     - sampler_ron.top_parasitic_ff
     - at most 20 fF
     - 8.46
     - 8.52
     - 8.44
   * - bottom_plate_lead
     - clockgen.bot_to_trk_ps
     - at least 30 ps
     - 80.7
     - 126.1
     - 60.6
   * - clockgen_power
     - clockgen.clockgen_power_uw
     - at most 200 uW, tt only
     - 110.8
     - 85.9
     - 146.5
   * - encoder_cosim
     - cosim_smoke.smoke_mismatches
     - at most 0
     - 0
     - 0
     - 0

The clockgen_power row is judged at tt, where the power budget is set. Its ss_cold and
ff_hot figures come from the same bench and are shown for reference.

``clockgen`` also prints the hold-edge sequence, timed from the clk crossing at vdd/2.

.. list-table::
   :header-rows: 1

   * - corner
     - t_bot_ps
     - t_trk_ps
     - t_lift_ps
     - t_en_ps
     - t_dis_ps
     - t_enc_clk_ps
   * - tt
     - 93.0
     - 173.8
     - 275.8
     - 278.9
     - 381.6
     - 310.3
   * - ss_cold
     - 142.9
     - 269.0
     - 426.7
     - 430.5
     - 595.8
     - 495.9
   * - ff_hot
     - 66.4
     - 127.1
     - 206.0
     - 205.1
     - 277.5
     - 222.1

The lift edge comes 276 ps and the discharge enable (dis) 382 ps after the hold edge at tt,
later than the typical 250 ps of the conversion timeline, which sets no limit on either. The
lift leads dis by 106, 169 and 72 ps at tt, ss_cold and ff_hot. This bench does not show
whether the plate has settled by then.

CPU time of one run (user time of ``signoff sim``, one thread, seconds):

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
   * - cosim_smoke
     - 2.0
     - 2.1
     - 2.3
   * - sampler_ron
     - 8.0
     - 8.1
     - 8.2
   * - clockgen
     - 20.5
     - 22.3
     - 19.1

Planted sampler fault
---------------------

The planted sampler fault takes the main track switch's gate from trk instead of the
bootstrapped gate node, a wiring slip that leaves a plain NMOS. Sign-off reruns the
sampler_on_resistance row with it, because sampler_ron is the shortest bench that the fault
fails (about 8 s a corner, against about 400 s for vtc). We applied the patch to a copy of
the project and ran ``sampler_ron`` there at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - ron_max_ohm, clean
     - ron_max_ohm, with the fault
   * - tt
     - 155
     - 2387
   * - ss_cold
     - 244
     - 2050
   * - ff_hot
     - 130
     - 884

The row fails at every corner with the fault and passes at every corner without it.

Solver settings of the unit benches and vtc
-------------------------------------------

Each bench with a row, and vtc, was run at one corner with its former settings (signoff's
method=gear and reltol 1e-4, and the deck's own step cap) and with cheaper ones. We keep the
cheaper settings only where every printed figure moves by less than a tenth of its margin to
its limit. Figures without a limit must agree within 1 ps (span_ps, step_ps and the
clockgen edge times) or exactly (the codes of cosim_smoke).

.. list-table::
   :header-rows: 1

   * - bench, corner
     - settings (gear)
     - CPU (s)
     - figures
     - result
   * - cosim_smoke, tt
     - reltol 1e-4, 10 ps (former)
     - 2.6
     - all 15 codes as expected, smoke_mismatches 0
     -
   * - cosim_smoke, tt
     - reltol 1e-3, 100 ps
     - 1.5
     - the same 15 codes, smoke_mismatches 0
     - kept
   * - sampler_ron, tt
     - reltol 1e-4, 2 ps (former)
     - 28.0
     - Ron 128.25 / 142.06 / 155.20 ohm, top_parasitic_ff 8.460
     -
   * - sampler_ron, tt
     - reltol 1e-3, 2 ps
     - 19.6
     - 128.25 / 142.06 / 155.19 ohm, 8.460 fF
     -
   * - sampler_ron, tt
     - reltol 1e-4, 10 ps
     - 8.0
     - 128.28 / 142.10 / 155.27 ohm, 8.462 fF
     -
   * - sampler_ron, tt
     - reltol 1e-3, 10 ps
     - 6.8
     - 128.16 / 141.96 / 155.10 ohm, 8.462 fF
     - kept; a tenth of the margins is 14.5 ohm and 1.15 fF
   * - clockgen, tt
     - reltol 1e-4, 2 ps (former)
     - 42.0
     - bot_to_trk_ps 80.48, clockgen_power_uw 110.83, t_enc_clk_ps 309.31
     -
   * - clockgen, tt
     - reltol 1e-3, 2 ps
     - 45.8
     - every figure within 0.01 ps and 0.01 uW
     - no saving
   * - clockgen, tt
     - reltol 1e-3, 10 ps
     - 12.1
     - 81.44, 110.85, 313.50; r_enc_clk_ps 4.7 ps later
     - rejected, edges moved over 1 ps
   * - clockgen, tt
     - reltol 1e-3, 5 ps
     - 19.4
     - 80.73, 110.80, 310.28; no edge moved by 1 ps
     - kept
   * - vtc, tt
     - reltol 1e-4, 10 ps (former)
     - 410
     - linearity 2.00, span 636.8, step 10.48, held margin 177.6, headroom 235.1, history 0.356
     - kept
   * - vtc, tt
     - reltol 1e-3, 10 ps
     - 308
     - 1.92, 636.6, 10.25, 177.6, 235.1, 0.386
     - within a tenth at tt
   * - vtc, tt
     - reltol 1e-3, 50 ps
     - 160
     - 2.41, 639.9, 12.02, 178.1, 233.7, 2.454
     - rejected
   * - vtc, ff_hot
     - reltol 1e-4, 10 ps (former)
     - 400
     - 1.94, 589.5, 6.98, 180.4, 332.0, 0.783
     - kept
   * - vtc, ff_hot
     - reltol 1e-3, 10 ps
     - 297
     - 1.77, 589.5, 6.64, 180.5, 331.9, 0.846
     - rejected, history moved 0.062 ps against 0.022
   * - vtc, ff_hot
     - reltol 3e-4, 10 ps
     - 324
     - 1.87, 589.6, 7.03, 180.5, 331.7, 0.927
     - rejected, history moved 0.144 ps

vtc stays at reltol 1e-4 with a 10 ps step. At reltol 1e-3 its history_ps moved by 0.06 ps
at ff_hot, against a tenth of its 0.22 ps margin there. With a 50 ps step as well, history_ps
moved by 2.1 ps and step_ps by 1.5 ps at tt, because the edges are read from the written waveform.
history_ps at ff_hot moved by up to 0.14 ps with the tolerance alone, so its 0.78 ps there is
known to about that much against the 1 ps limit. We compared vtc at ff_hot as well as tt
because its history margin is smallest there.

Unit benches outside sign-off
-----------------------------

``sampler_boost`` and ``vernier_stage`` have no row yet. ``make unit-benches`` (or ``make
unit-sampler_boost`` and ``make unit-vernier_stage``) runs each at tt, ss_cold and ff_hot
through ``signoff sim`` on the schematic netlist and leaves each run's log in
build/unit/BENCH. Both use signoff's method=gear and reltol 1e-4 with the deck's 2 ps step.
Their last results follow, with ngspice's own analysis time as the CPU figure. The wake after
a short power-down (``make wake-short``) is under "Wake-up and power-down" below.

``sampler_boost``:

.. list-table::
   :header-rows: 1

   * - corner
     - boost_vmax_v
     - boost_gate_max_v
     - boost_vgs_min_v
     - held_history_mv
     - track_settle_error_mv
     - CPU (s)
   * - tt
     - 1.264
     - 1.819
     - 0.995
     - 0.029
     - -0.24
     - 173
   * - ss_cold
     - 1.309
     - 1.733
     - 0.911
     - 0.0003
     - -0.49
     - 225
   * - ff_hot
     - 1.352
     - 1.896
     - 1.071
     - 0.401
     - -0.04
     - 176

boost_vmax_v misses 1.32 V at ff_hot, as in the sampler section, so the bench gets its row
with the fix. boost_junction_max_v prints the same value as boost_gate_max_v at every corner,
because its last term is the boosted gate against vss, which is oxide rather than a junction.

``vernier_stage``:

.. list-table::
   :header-rows: 1

   * - corner
     - slow_delay_ps
     - fast_delay_ps
     - delta_ps
     - return_delay_ps
     - arbiter_offset_ps
     - ones
     - starve margin slow / fast (mV)
     - stage_charge_fc
     - stage_leak_na
     - CPU (s)
   * - tt
     - 75.5
     - 63.6
     - 11.82
     - 107.7
     - -81.4
     - 8.6
     - -65 / -121
     - 95.2
     - 0.019
     - 158
   * - ss_cold
     - 107.5
     - 91.0
     - 16.55
     - 172.7
     - -91.6
     - 31.0
     - -137 / -163
     - 109.8
     - 0.0012
     - 186
   * - ff_hot
     - 57.5
     - 48.6
     - 8.98
     - 76.3
     - -77.6
     - 0.0
     - -14 / -101
     - 110.1
     - 4.03
     - 177

These figures are those of the first-cut Vernier stage. The starving devices are
out of saturation at every corner, and the offset sweep counts 31 ones at ss_cold and none at
ff_hot, so arbiter_offset_ps there is the end of the grid and not a measurement.

Vernier delay line solver (V5)
------------------------------

``vdl`` runs one full-scale conversion of the 64-stage line with its bias and edge drivers,
and ``coptiq.vdl`` reads the thresholds from the edge arrivals. We compared solver settings
at tt on the first sign-off sample (seed 1), schematic netlist. Every run is the deck that
``signoff sim`` writes, with the settings of its row and ``rusage all``, on one thread. CPU
is ngspice's user time from ``/usr/bin/time`` on a shared machine, and the time points are
those of the transient itself. The first row is the bench as it was (the ``[spice]`` options
gear and reltol 1e-4, a 2 ps step cap from ``tran 2p``, and a direct operating point).

.. list-table::
   :header-rows: 1

   * - method, reltol, step cap
     - CPU (s)
     - time points
     - dnl_max_lsb
     - dnl_min_lsb
     - last_decision_ns
     - delta_ps
     - input_dt_ps
     - first_threshold_ps
   * - gear, 1e-4, 2 ps
     - 702
     - 7794
     - 0.4097
     - -0.6506
     - 6.0549
     - 12.168
     - 641.850
     - -23.122
   * - gear, 1e-3, 10 ps
     - 222
     - 1596
     - 0.4200
     - -0.6464
     - 6.2668
     - 11.934
     - 641.814
     - -24.076
   * - gear, 1e-3, 5 ps
     - 351
     - 3145
     - 0.4094
     - -0.6501
     - 6.0944
     - 12.103
     - 641.804
     - -23.330
   * - gear, 1e-3, 3 ps
     - 481
     - 5212
     - 0.4073
     - -0.6505
     - 6.0724
     - 12.152
     - 641.835
     - -23.177
   * - trap, 1e-3, 5 ps
     - 336
     - 3145
     - 0.4108
     - -0.6517
     - 6.0633
     - 12.160
     - 641.823
     - -23.176
   * - gear, 1e-4, 3 ps, 1 us transient operating point (chosen)
     - 550
     - 5212
     - 0.4079
     - -0.6488
     - 6.0731
     - 12.150
     - 641.835
     - -23.154

A setting is kept only where every figure agrees with the first row within a tenth of its
margin to the limit, which at this seed is 0.029 LSB for dnl_max_lsb, 0.0049 LSB for
dnl_min_lsb and 0.044 ns for last_decision_ns, and within 0.1 ps for the figures without a
limit. The 10 ps cap misses on last_decision_ns, delta_ps and first_threshold_ps, and the
5 ps cap with gear on first_threshold_ps. The 3 ps cap with gear and the 5 ps cap with trap
both pass, but at reltol 1e-3 the transient operating point below does not solve at ss_cold
(trap fails at once, gear was still stepping after 8 minutes), so the bench keeps gear at
reltol 1e-4 and only raises the cap to 3 ps.

At ss_cold the direct operating point of seed 1 diverged to NaN, and gmin and source stepping
stopped on a singular matrix at an rppd internal node of the bias (xbias.xrl) and at sense
amplifier tails, also when started from zero. An earlier sign-off lost all five ss_cold
samples this way. The bench therefore takes every corner's operating point from a transient
with the sources held. After 200 ns of it vn was still 10 mV below the DC level of the bias
alone, and after 1 us it was within 0.1 mV, so the transient lasts 1 us and costs about
2 minutes of the run. The chosen row of the table includes this start. At the chosen
settings one run of seed 1 took 550 s of CPU at tt, 636 s at ss_cold and 620 s at ff_hot.

All five ss_cold samples now reach the transient, but none gives figures, because the run
stops at 15.5 ns and the slow edge reaches only stage 52 or 53 by then. Its arrivals at
seed 1 step 125 ps a stage and would reach stage 64 near 17 ns, so the stop time would have
to grow to about 18 ns for stage 64 to decide, which adds about a sixth to the transient's
time points. We left the stop time, because the cheaper cap leaves too little room.

Simulation time (R11, V11, W2)
------------------------------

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

With the delay line converting and the encoder in d_cosim a cycle costs far more, and the
first whole sign-off on a clean clone took 101 minutes and timed out (V11).

Channel solver settings
~~~~~~~~~~~~~~~~~~~~~~~

Nearly all of a channel run's CPU time goes into evaluating the MOS models, once for every
Newton iteration, so the Newton count is the cost we compare. Unlike CPU time it does not
depend on what else the machine runs. We ran the tt segment of ramp samples 40 to 42 for
52 ns (two warm-up cycles and four conversions read) at each setting, schematic netlist.

.. list-table::
   :header-rows: 1

   * - method, reltol, step cap
     - accepted points
     - rejected points
     - Newton iterations
   * - gear, 1e-3, 50 ps (former)
     - 5587
     - 2510
     - 29350
   * - trap, 1e-3, 50 ps
     - 4038
     - 1874
     - 22807
   * - gear, 3e-3, 50 ps
     - 3488
     - 1460
     - 19202
   * - trap, 3e-3, 50 ps
     - 2497
     - 965
     - 14648
   * - trap, 3e-3, 50 ps, itl4 = 30
     - 2497
     - 965
     - 14648
   * - trap, 1e-2, 50 ps
     - 810
     - 181
     - 14460
   * - trap, 3e-3, 15 ps (chosen)
     - 3570
     - 73
     - 14526

- The rejected points are rejections by the truncation error, not Newton failures. With
  itl4 = 30 the counts are the same, and of the 2,409 steps after the first hold edge at
  trap and 3e-3, only 9 follow a step cut by eight (a failed Newton solve) while 475 follow
  a step shortened to 0.7 to 0.9 of the rejected one.
- The step grows towards the limit that the last point's error allows, and then meets the
  next edge starting in the delay line, where some cell starts switching every few tens of
  ps for 7 ns of each cycle. The steps sit at 19 to 25 ps all through the cycle.
- A 15 ps cap keeps the step under that limit and leaves 73 rejections in 3,643 points. The
  Newton count stays the same, because each point then takes fewer iterations.
- reltol 1e-2 saves no iterations either, since its 44 ps steps take 18 iterations each.
  trap at 3e-3 is therefore as cheap as this circuit gets with ngspice's Newton iteration,
  about 2,300 iterations a converting cycle.
- No setting tried with a looser vntol (1e-5 or 5e-5) or chgtol (1e-13) found the
  transient operating point.

We compared the former and the chosen settings on the tt segment of samples 24 to 32
(13.2 cycles), each with its own transient operating point.

.. list-table::
   :header-rows: 1

   * - figure
     - gear, 1e-3 (former)
     - trap, 3e-3, 15 ps cap
   * - codes of samples 24 to 32
     - 29 30 31 32 33 34 34 35 36
     - 29 30 31 32 33 33 34 35 36
   * - power_mw
     - 1.2736
     - 1.2746
   * - capture_setup_ns
     - 2.317
     - 2.314
   * - capture_hold_ns
     - 1.275
     - 1.276
   * - Newton iterations
     - 61914
     - 30210
   * - CPU (s), both on a shared machine
     - 2487
     - 1025

Sample 29 lies on the boundary between codes 33 and 34 and reads one code apart. Power and
the capture margins agree within a tenth of their margins (0.033 mW, 0.23 ns, 0.13 ns). The
ramp figures need the whole ramp, which we ran with the chosen settings only (the sign-off
run below). Putting the former settings' code 34 at sample 29 of that tt ramp moves
ramp_error_max from 0.51 to 0.64 LSB, more than a tenth of its 0.99 LSB margin, and
ramp_error_rms from 0.284 to 0.292 LSB, within a tenth of its margin. A figure that moves by a
whole code where a sample sits on a code boundary cannot hold a tenth of its margin between
any two settings, and the former settings would take the sign-off past the CI's two hours, so
the channel keeps the chosen settings with this miss recorded.

Wake solver settings
~~~~~~~~~~~~~~~~~~~~

The wake bench at tt, schematic netlist, with its former settings and with the channel's:

.. list-table::
   :header-rows: 1

   * - figure
     - gear, 3e-3 (kept)
     - trap, 3e-3, 15 ps cap
   * - wake_ns
     - 170.3
     - 186.3
   * - settled code (last code)
     - 53
     - 52
   * - time to settle vn / vp / vbn / vbc / vlift / v0 (ns)
     - 160 / 80 / 160 / 184 / 144 / 112
     - 160 / 80 / 160 / 184 / 144 / 112
   * - pd_current_ua
     - 0.097
     - 0.092
   * - Newton iterations
     - 78470
     - 65311

Every bias line settles at the same time, but the last code, which is the settled reference,
reads one code lower with trap, so wake_ns moves by two cycles against a tenth of its 30 ns
margin. The wake therefore keeps gear at reltol 3e-3 with the 50 ps cap.

CPU a Newton iteration and cores
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CPU time of one Newton iteration of the channel depends on how many runs share the
machine, because the runs share its caches: 28 to 31 ms with seven or eight ngspice runs on the 8 cores
and 49 ms with eleven. The channel command therefore starts a segment, and the wake command
its run, only while fewer ngspice processes than cores are running. With glibc's transparent
huge pages for ngspice's heap (GLIBC_TUNABLES=glibc.malloc.hugetlb=1, set by the Makefile) two
identical runs side by side took 204.7 and 225.9 s, so the Makefile sets it for every run.

Ledger of a whole sign-off run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A clean clone ran ``.ci/run`` with an empty HOME on the 8-core machine, alone, and ended
SIGNOFF OPEN after 82.5 minutes (4,943 s for ``make test``, of which 4,891 s for the spec
rows). The CPU of every ngspice process was taken from the kernel's process accounting, and
the Newton counts from each channel and wake run's own statistics.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - runs
     - channel cycles
     - Newton iterations
     - CPU (min)
     - command wall time (min)
   * - vdl, tt / ss_cold / ff_hot
     - 5 + 5 + 5
     -
     -
     - 46.0 / 47.6 / 48.9
     - 9.6 / 19.6 / 10.3 (first start to last end)
   * - vtc, tt / ss_cold / ff_hot
     - 1 + 1 + 1
     -
     -
     - 6.0 / 6.9 / 6.6
     - 6.2 / 7.1 / 7.3
   * - wake, tt
     - 1
     - 28, after 4 in power-down
     - 78,470
     - 37.6
     - 39
   * - wake, ss_cold
     - 1
     - 28, after 4 in power-down
     - 53,810
     - 26.7
     - 28
   * - wake, ff_hot
     - 1
     - 28, after 4 in power-down
     - 99,256
     - 46.6
     - 49
   * - channel, tt
     - 4 segments
     - 4 x 21.2
     - 193,441
     - 102.8
     - 52
   * - channel, ss_cold
     - 4 segments
     - 4 x 21.2
     - 186,134
     - 93.7
     - 61
   * - channel, ff_hot
     - 4 segments
     - 4 x 21.2
     - 218,760
     - 109.0
     - 60
   * - sampler_ron, clockgen, cosim_smoke, three corners each
     - 9
     -
     -
     - 1.0
     - under 0.5 each
   * - encoder_flow
     - 1
     -
     -
     - not counted (no ngspice)
     - 4.7

All ngspice runs together took 579 CPU-minutes, 72 minutes of the 8 cores. The channel
costs 2,200 to 2,600 Newton iterations a converting cycle and 305 of those CPU-minutes, the
wakes 111 and the vdl runs 143. The sign-off started the channel and wake commands only
after its 15 vdl runs and the first vtc run had taken the cores for 18 minutes, and each
channel command then ran its segments in two waves, so the channel commands at ss_cold and
ff_hot took 60 and 61 minutes, within their 100-minute limit. The whole run stays over the
60 minutes that CI must keep, and no command stays under 30 minutes. Both are listed as
ci_time in signoff/pending: meeting them needs a cheaper channel cycle, or fewer cycles.

Settings tried after the ledger run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three attempts at the hour are on record: the first-cut settings (101 minutes, SIGNOFF FAIL
on time-outs), the settings of the ledger above (82.5 minutes, SIGNOFF OPEN), and the runs
below, each on one corner with the schematic netlist, none of which cut the cost with every
figure kept. Each was run by hand with the same decks that sign-off writes, one thread a run.

- Where the time goes. ``perf`` on an 18 ns tt segment of the channel, run alone, put 54% of
  the samples in the PSP model's eval function, 8% in its Jacobian and right-hand-side
  loads and 17% in libm (pow, log, exp) that the model calls. ngspice's OSDI loader
  evaluates every instance at every Newton iteration, with no bypass of quiet devices, so
  one iteration costs all 2,535 MOS of the bench (2,311 of them in the Vernier array): 25 ms
  of CPU alone (160.7 s for 6,364 iterations), 9.9 us a device, and 28 to 31 ms with eight
  runs on the machine.
- Shorter operating-point transient for the channel. Each segment's transient operating
  point runs twice, because the encoder's outputs change after the first solve, and its
  2 x 200 ns take 5,100 to 5,400 Newton iterations, about 2 minutes of CPU a run. With
  2 x 50 ns the solution agreed within 2.5 mV at ss_cold but not at tt (the reference
  sampler's boost node at 4.85 V in place of 1.15 V) or ff_hot (v0 at 1.55 V in place of
  0.45 V), and 2 x 20 ns failed at tt. The 200 ns stay. Whether 200 ns is itself settled was
  not checked; the two warm-up cycles follow it.
- Separate settings for the operating point and the transient. The vdl deck needs reltol
  1e-4 for its operating point at ss_cold, while trap at 1e-3 with a 5 ps cap held its
  figures at tt. After an ``op`` at gear and 1e-4, which solved, a ``tran`` at trap and
  1e-3 failed its own operating point at tt, and a ``tran`` with ``uic`` failed at its first
  time point at tt and ss_cold, so neither took over that solution. Stopping the transient at 0.5 ns,
  setting new options and resuming gave the same Newton count whatever the options
  (16,129 for trap at 1e-3, trap at 3e-4 and no change at all), so ngspice keeps a run's
  options through ``resume``; the same held for reltol 1e-3, vntol 1e-5 and abstol 1e-10 on the channel
  segment of samples 40 to 42 (16,123 iterations in every case). One run has one setting.
- A 5 ps cap for the vdl runs at gear 1e-4 cut one tt run from 585 s to 408 s of CPU and
  moved first_threshold_ps from -23.15 to -23.34 ps, more than the 0.1 ps allowed for a
  figure without a limit, as in the settings table above.
- The vdl operating point in 10 ns steps in place of 1 ns took 3,325 Newton iterations in
  place of 5,045 at tt, and the nodes agreed within 0.12 mV at tt and 3 uV at ff_hot, but at
  ss_cold some hold latches came up set (q at 1.08 V) in place of clear. The 1 ns steps stay.
- trtol. With the encoder's XSPICE devices in a deck, ngspice lowers trtol from 7 to 1 for
  the whole circuit (its log says 'Reducing trtol to 1 for xspice 'A' devices'), so a trtol
  option has no effect on the channel and wake decks; the control variable xtrtol sets it.
  On the tt segment of samples 40 to 42 (52 ns) with xtrtol 7 and the 15 ps cap, the
  transient took 15,947 Newton iterations in place of 16,117, with the same codes (42 44 45),
  power 1.2650 against 1.2649 mW and capture margins within 1 ps. With a 30 ps cap it took
  10,129 and read 45 46 47, with a 50 ps cap 9,122 and 47 48 50. The 15 ps cap, not the
  truncation error, holds the codes, so trtol saves nothing. The first 100 ns of the tt wake
  took 9,264 iterations with xtrtol 7 against 16,099, at the wake's 50 ps cap, the cap that
  moved the channel's codes by up to five; it was not taken.

So the sign-off's cost is its count of channel cycles times about 2,300 to 3,100 Newton
iterations a cycle times 25 to 31 ms an iteration. With 255 ramp cycles and 96 wake cycles
at three corners, 143 CPU-minutes of vdl runs and 20 of vtc runs, that is about 580
CPU-minutes, 72 minutes of the 8 cores before any packing loss. An hour needs the channel
cycle about a third cheaper, through fewer MOS evaluated an iteration or fewer iterations a
time point, since the 64-sample ramp at every corner, the warm-up rule and the wakes stay;
the ff_hot wake alone is 47 CPU-minutes in one run, so a 30-minute command needs its cycle
40% cheaper. The runs also miss the 20 minutes a run of the verification plan: each ramp segment
takes 22 to 28 CPU-minutes and each wake 27 to 47. ci_time stays in signoff/pending with its best figure.

A clean clone of these settings (the same decks as the ledger run) ran ``.ci/run`` alone on
the 8 cores with an empty HOME in 80.3 minutes (4,816 s) and ended SIGNOFF OPEN with the
same figures and the same Newton counts of every channel and wake run as the ledger run, as
its decks are the same and the runs are deterministic. Process accounting was not running
for it, so it gave no CPU per run.

Vernier cell with switches at the rails (V1, V2, V4, W1, W3, W4)
----------------------------------------------------------------

We sized the revised cell (rail switch, starving device next to the output on both sides,
restoring inverter, slow cell with 3 fF more on its starved node) in hand runs of two chains
of seven cells with the fourth cell probed. vn and vp came from one-finger replicas above a
switch finger fed by ideal currents, each output carried a stand-in arbiter input, and every
run was one thread on the schematic netlist. Delays run from the cell's input to its output
at vdd/2, on the leading (rising) edge unless marked.

.. list-table::
   :header-rows: 1

   * - cell
     - fast cell tt / ss_cold / ff_hot (ps)
     - step tt / ss_cold / ff_hot (ps)
     - trailing edge, fast cell tt / ss_cold (ps)
     - step sigma, 12 seeds, tt (ps)
   * - minimum devices: starving 1/0.13 um (N) and 1/0.13 um (P), switches 1.5 and 0.5 um,
       restoring 0.3/0.13 and 2.5/0.13 um, 250 and 150 uA
     - 62.2 / 80.3 / 52.4
     - 11.7 / 12.3 / 10.5
     - 215 / 358
     - 1.67
   * - starving 2 x 1.5/0.2 um (N) and 2 x 3/0.13 um (P), switches 2 and 2 um, restoring
       0.4/0.13 and 3/0.13 um, 300 and 250 uA
     - 99.7 / 132.0 / 84.5
     - 9.7 / 9.2 / 8.9
     - 190 / 297
     - 2.18
   * - as above with 4 N fingers, a 3.5 um switch, a 7 um restoring PMOS and 600 uA
     - 82.4 / 96.4 / 67.9
     - 4.5 / 4.2 / 4.2
     - 325 / 531
     - not run
   * - PMOS side widened for the pulse (2 x 4/0.13 um, 4 um switch, 450 uA), arbiter load
       of 3.5 um
     - 121.7 / 161.0 / not run
     - 8.5 / 7.9 / not run
     - 152 / 232
     - not run
   * - first-cut order (starving devices at the rails, switches next to the output),
       starving 4 x 2/0.5 um (N) and 4 x 4/0.3 um (P), 300 uA, arbiter load of 3.5 um
     - 62.1 / 86.1 / not run
     - 7.0 / 9.1 / not run
     - 157 / 224
     - not run

The rail switches make the step track (within 5% over the corners in the second row,
against 29% with the starving devices at the rails), but the cell is slow. At tt the second
row's 100 ps split into three nearly equal parts:

- 32 ps from the input crossing vdd/2 until mid leaves 1.1 V. The switch must first pull the
  starving NMOS's source down from about vn - Vt, where it floats between edges, and the
  input edge lifts mid by 80 mV through the PMOS side.
- 35 ps for mid to fall from 1.1 to 0.6 V, with the starving PMOS's source draining 50 to
  65 uA into mid until it reaches vp + |Vtp|.
- 33 ps from mid at 0.6 V to the output at vdd/2, because the restoring PMOS has little
  gate drive against about 15 fF of switch gates, arbiter input and drains, and the output
  crosses only when mid is near 0.2 V.

Both tails are the other side's starving device, so their charge grows with the starving
devices' gate area, which the mismatch budget wants three to five times larger. The only
cell near the 78 ps of the fast cell at ss_cold uses minimum starving devices, runs its
replicas out of range (vn at 1.35 V and vp below 0 V at ss_cold), and shrinks the pulse by
170 ps a cell. Its step sigma, 1.7 ps, is set by the restoring inverter's 0.3/0.13 um NMOS,
not by the starving devices. No cell of this order met the fast-cell delay, the pulse width
and the step sigma together, so the array keeps the first-cut cells, and V1, V2, V4, W1, W3
and W4 stay open in signoff/pending.

Arbiter (V3)
------------

The arbiter compares slow_out with fast_out, the like nodes of the two chains. It is a
mutual-exclusion latch whose precharge on each side is gated by the other input, so it holds
its decision until both inputs are low and never re-decides on the trailing edges, followed by
a filter and a hold latch without a ratio fight (23 MOS). We sized it alone in hand runs: each
input through an inverter (2/0.13 and 4/0.13 um) from a linear ramp of 60 ps (tt), 80 ps
(ss_cold) or 45 ps (ff_hot), with the next cell's switch gates and 1 fF on each tap. Each flip
point is a bisection over +-30 ps, at the taps, that fails unless its ends decide differently.
Decision time runs from the later input at vdd/2 to therm at vdd/2. Schematic.

At its first widths (2.8 um inputs, 3 um cross-coupled NMOS) it met every arbiter figure but
the decision time and the offset sigma:

.. list-table::
   :header-rows: 1

   * - figure, first widths
     - tt
     - ss_cold
     - ff_hot
   * - flip point after 0 / after 1 (ps)
     - 0.022 / 0.008
     - 0.036 / 0.022
     - 0.023 / 0.008
   * - history (ps)
     - 0.015
     - 0.015
     - 0.015
   * - decision at 5 ps, writing 1 / 0 (ps)
     - 234 / 264
     - 427 / 476
     - 161 / 182
   * - largest kickback at the tap crossing (ps)
     - 0.008
     - 0.001
     - 0.008
   * - offset sigma, seeds 1 to 30 (ps)
     - 0.62
     - 0.95
     - not run

History and kickback are at the resolution of the search. A first form with a plain
cross-coupled NAND, whose write was qualified by the other input, decided in 471 ps at 5 ps
and ss_cold with offset sigma 0.76 and 1.21 ps (tt, ss_cold). The 50 ps at ss_cold is out of
reach for either: a 1/1 um cross-coupled pair started 1 mV off balance needs 72, 254 and 39 ps
to reach 10 mV at tt, ss_cold and ff_hot, because at ss_cold it balances at 0.53 V on 1.08 V
with both devices near threshold, and the filter, hold latch and output add about 250 ps.

The first widths cost too much power. The tt channel ramp read 1.78 mW against 1.6 mW
(channel bench, tt, schematic), and the vernier_stage bench at tt put 157 fC a conversion on
the stage under test against 95 fC for the first cut's sense amplifier and latch. Narrower
forms gave:

.. list-table::
   :header-rows: 1

   * - arbiter in the stage
     - charge a conversion, stage under test (fC)
     - step of that stage (ps)
   * - first cut (sense amplifier and SR latch)
     - 95
     - 11.8
   * - NAND with qualified write
     - 134
     - 10.1
   * - gated precharge, first widths
     - 157
     - 9.8
   * - gated precharge, precharge cut by both inputs in series
     - 154
     - 10.6
   * - gated precharge, half widths
     - 123
     - 8.5
   * - gated precharge, quarter widths (0.7 um inputs)
     - 110
     - 7.7

All rows are hand runs of the vernier_stage deck at tt with the 2.4 fF step cap and the stage
under test on its own rail, schematic. The array takes the quarter widths. In the arbiter-alone
runs they decide a 5 ps difference in 286 / 333 ps at tt, 543 / 618 ps at ss_cold and
195 / 226 ps at ff_hot (writing 1 / 0), and their offset sigma is 1.19 ps at tt over seeds 1 to
16 (9 halvings). Both stay in signoff/pending.

Step and the order of the edges
-------------------------------

In the line the step of a stage depends on which edge reaches its arbiter first. With the
input difference at 320 ps, so that the fast edge overtakes near stage 29, the steps at tt
were 11.8 ps over stages 1 to 8 and 12.3 ps over 8 to 16, but 6.2 ps over 32 to 48 and 5.0 ps
over 56 to 64 (hand run of the vdl deck, first arbiter widths, 680 um header, nominal devices,
schematic). The input that reaches the arbiter first pulls its side's node down through the
input device's gate-drain capacitance, and the first-cut cell's switch follows the shape of its
input edge, so the next cell moves by about 3.5 ps either way although the tap's own vdd/2
crossing moves by under 0.01 ps. A conversion only uses the stages up to its crossing, where the
slow edge leads, so every threshold is set in one regime. The vdl bench therefore times a
conversion with the input difference at 1 ns, past the last threshold at every corner, in
place of a full-scale one. The kickback requirement of 0.5 ps on a chain edge is not met and
stays in signoff/pending.

Vernier delay line with arbiter offsets (V5)
--------------------------------------------

``vdl`` is now a command bench (``coptiq.vdl``) with two simulations a sample.

- The line run stops by count. A flag arms after 10 ns, once stage 64's inputs are low and
  its arbiter is reset, and ngspice's ``stop when`` then waits for stage 64's decision and
  both of its leading edges, with 0.2 ns more and a 30 ns bound. The measured conversion has
  edge_conv 1 ns after edge_ref, past the last threshold. The run also prints the drawn
  delvto, factuo, w and l of every arbiter device.
- The search holds all 64 arbiters alone, each in a nominal stage with its own draw set by
  ``alter`` and loaded by a nominal next stage, after a first pulse that leaves the decision
  the line run held. Two ends and eight halvings over +-8 ps about the mean step, each a 2 ns
  transient split over two decks, find every flip point at once, and the bench fails unless
  every arbiter reads 0 at the low end and 1 at the high end.
- Each threshold is the input difference less the tap difference of the line run plus that
  arbiter's offset, and the DNL comes from ``coptiq.measure.dnl_from_thresholds``.

A replayed device carried the original's current within 2e-8 (NMOS) and to 13 digits
(PMOS) at tt, against 5.8% off with nominal values. On a development arbiter at tt (seed 1),
the search at reltol 1e-3 moved the flip points by 0.085 ps at most (0.028 ps RMS) and a
2.5 ps cap by 0.051 ps (0.024 ps RMS) against reltol 1e-4 and a 5 ps cap, and the DNL by under
0.003 LSB in both. reltol 1e-3 saved no time and the finer cap doubled it, so the search keeps
reltol 1e-4 and the 5 ps cap. That search, with ten halvings over +-12 ps, took 748 s of CPU
against about 480 s for the line run. The line run keeps gear at reltol 1e-4 with the 3 ps cap
and the 1 us operating-point transient, which the ss_cold operating point needs.

With the array as committed, two seeds at tt (``signoff sim``, ten halvings over +-12 ps,
schematic) gave:

.. list-table::
   :header-rows: 1

   * - seed
     - dnl_max_lsb
     - dnl_min_lsb
     - delta_ps
     - first8_last8_ratio
     - last_decision_ns
     - arbiter_offset_mean_ps
     - arbiter_offset_sigma_ps
   * - 1
     - 1.059
     - -0.533
     - 9.530
     - 0.830
     - 5.319
     - -0.054
     - 1.499
   * - 2
     - 0.696
     - -0.578
     - 9.610
     - 0.911
     - 5.281
     - -0.043
     - 1.346

The largest DNL of seed 1 sits at stage 58, whose arbiter offset is +2.1 ps against -3.2 ps
at stage 57. At this arbiter width the offsets, not the steps, set the DNL.

Stage and channel with this array
---------------------------------

The vernier_stage bench (stage under test between two neighbours on its own rail, first
conversion with the slow edge 100 ps ahead, schematic) gave:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - slow / fast cell (ps)
     - 68.5 / 59.1
     - 98.4 / 85.7
     - 51.7 / 44.2
   * - step (ps)
     - 9.47
     - 12.76
     - 7.55
   * - trailing edge, slow cell (ps)
     - 94.5
     - 150.3
     - 67.8
   * - charge a conversion (fC)
     - 111
     - 97
     - 97

The step of the first-cut cells still moves by +35% and -20% from tt. The tt channel ramp
with this array (``signoff sim``, schematic) read codes 0 to 63 with none decreasing, a ramp
error of 0.67 LSB max and 0.29 LSB RMS over 59 fitted samples, 1.31 mW and capture margins of
2.60 ns before and 0.99 ns after enc_clk.

Clean-clone run with the arbiter offsets
----------------------------------------

A clean clone of this array (commit 1a9afb5) ran ``.ci/run`` alone on the 8 cores with an
empty HOME in about 108 minutes, the spec check taking 6,407 s, and ended SIGNOFF OPEN with
exit 0 and both faults caught. The vdl runs, which previously took about 18 minutes before
the channel and wake commands started, now took about 40, because each sample adds its
arbiter search (ten transients of 64 arbiters in two decks). At ss_cold, sample 2's search
did not bracket arbiter 16 within +-8 ps, since the offset sigma there is 2.2 to 2.5 ps, and
sample 5 printed nothing within its 45 minutes: its last search deck waited for a free core
while the channel segments held all eight. Both need a wider span at ss_cold and a search
that does not wait behind the channel. Process accounting ran for this run, but its CPU per
row was not read out. Figures from this run are in the README and the datasheet.

Arbiter without a hold latch
----------------------------

With the comparators holding their edges until the release after capture, the arbiter is a
cross-coupled NAND2 latch and an output inverter (10 MOS, no pd). Each input device sits at
vss below its cross-coupled device. The output inverter loads decision_slow, and a 2 fF wire
estimate on decision_fast balances it. The ``arbiter`` bench (``coptiq.stage``,
benches/vernier_arbiter.sp) holds the arbiter between a nominal stage that drives its taps and
a nominal stage that loads them, biased by the real bias from a 20 uA mirror. A first pair 30 ps
either way of the flip point is held for 7 ns and released, and the measured pair follows 1 ns
later. A probe run finds the input difference that gives equal taps, and each flip point is a
bisection of two ends and eight halvings over +-8 ps about it (24 runs a corner, about a
minute). These runs had the return-wave cells of the time as tap drivers. Schematic, ``signoff sim``,
nominal devices, 3 um input NMOS:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - flip point after 0 / after 1 (ps)
     - 0.26 / 0.32
     - -0.17 / 0.09
     - 0.24 / 0.30
   * - history (ps)
     - -0.06
     - -0.27
     - -0.06
   * - kickback, next-stage delay when winning against losing (ps)
     - -0.27
     - -0.52
     - 0.54
   * - decision at 5 ps, writing 1 / 0 (ps)
     - 135 / 31
     - 258 / 62
     - 83 / 17
   * - charge a conversion without the line, written 1 / 0 (fC)
     - 27.1 / 24.2
     - 23.0 / 20.8
     - 31.8 / 28.4
   * - line charge, written 1 (fC)
     - 21.2
     - 19.3
     - 23.1
   * - therm at the end of a 6.8 ns hold, 1 / 0 (V)
     - 1.200 / 0.000
     - 1.080 / 0.000
     - 1.319 / 0.000

At ss_cold both searches closed on a run still metastable 0.85 ns after the taps, so its
history is only as fine as the bracket at that step. The kickback is largest with the edges
30 ps apart. Without the arbiter the same edge order moves the next stage by under 0.06 ps,
so the difference comes from the input device carrying the latch current when its side wins. The
2 um sizing read -0.60 ps at ss_cold and 0.26 ps at ff_hot (hand runs of the same bench), so
narrower input devices alone do not bring it under 0.5 ps. With the release-form cells and the
array's 1 um inputs the same bench reads 0.63 / 0.68 ps after a 0 / after a 1, history -0.05 ps,
kickback -0.12 ps, decisions of 153 / 44 ps and 15.2 / 12.1 fC a conversion without the line
(tt, schematic).

Decision is from the later tap at vdd/2 to therm at vdd/2 for a 1, and to decision_fast at
vdd/2 for a 0, after which therm cannot rise. When the fast tap returns first after the fast
edge won, decision_slow falls until the slow tap returns, so therm pulses once after capture.
With the tap drivers' own return order (two cells) the pulse stays under 3 mV. With the fast
chain released 200 ps early, as deep in a return wave, therm reaches 1.06 V at tt and 1.31 V at
ff_hot and the written-0 conversion then draws 68 and 82 fC with its line, but only 0.04 V at
ss_cold. With the release-form cells the taps return together, and the arbiter bench reads a
pulse of 1.2 mV, and 1.3 mV with the fast chain released 200 ps early (tt, schematic).

Offset sigma is from 30 seeds, each a probe and a flip point after a 0 with six halvings,
under the kit's mismatch models with only the arbiter drawn:

.. list-table::
   :header-rows: 1

   * - sizing (input and cross NMOS / PMOS, um)
     - charge written 1 / 0 at tt (fC)
     - offset sigma tt (ps)
     - offset sigma ss_cold (ps)
   * - 1 / 0.5, 3 fF balance
     - 13.2 / 10.3
     - 1.02 (mean -3.2)
     - not run
   * - 2 / 1
     - 20.9 / 18.3
     - 0.72
     - 1.19
   * - 3 / 1
     - 27.1 / 24.2
     - 0.66
     - 0.98

The 3 fF balance came from the output inverter's charge over a full swing. The race is run with
decision_slow near vdd, where the inverter's gate is 2.1 fF, and the extra 0.9 fF put -3.2 ps of
common offset on every sample, so the balance is taken from the charge between vdd and 0.7 V.
Two ss_cold seeds of the 3 um sizing were stopped from outside (exit -15) and rerun alone. The
array takes 1.5 um inputs with the 2 fF balance (below). Its offset spread is read from the vdl
samples, 64 arbiters each.

Held-pulse Vernier cell
-----------------------

Each comparator now holds its edge until rel, so each chain carries one pulse a conversion and
the cells must return to rest after capture, starved by vp. We took both forms of the return
far enough to compare them, in hand runs of two chains of eight cells with ideal replica
currents and a small NAND latch on every stage, and then in the vernier_stage bench with the
real bias (schematic, nominal devices).

.. list-table::
   :header-rows: 1

   * - form
     - MOS a stage
     - fast / slow cell, tt (ps)
     - fast / slow cell, ss_cold (ps)
     - charge a stage, tt (fC)
     - timing margin
   * - return wave: input-gated vp side, vp strong enough to stay ahead
     - 22
     - 77 / 87
     - 101 / 113
     - 127
     - return 9 / 24 / 7 ps a cell slower than the leading edge (tt / ss_cold / ff_hot),
       against 14 / 20 / 11 ps that the gap between rel and the next reference edge allows
       over 66 stages; the 0 lines pulse after capture
   * - return wave, vp stronger (return faster than the leading edge)
     - 22
     - 82 / 92
     - 107 / 119
     - 133
     - return 2 ps faster at tt, 9 ps slower at ss_cold
   * - release: cut between switch and starving device, vp-starved pull-up through a
       release switch, restoring inverter skewed high
     - 23 (pull-up shared by the two cells), plus the relb line
     - 58 / 68
     - 85 / 99
     - 105, and an estimated 17 on relb
     - every cell returns during rel; the line has no trailing edge in flight

The return wave needs a PMOS on every cell input and a strong vp side, and both load the
restoring inverter. Its cells were too slow for a 66-stage line to finish at ss_cold before
capture. The release form leaves each restoring inverter only the next switch and the arbiter,
so we keep it, and pay for relb.

The array's cells, scaled to the power budget (vernier_stage, schematic, 1.5 um arbiter
inputs, a 320 ps release where clockgen gives 400 / 630 / 300 ps at tt / ss_cold / ff_hot):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - slow / fast cell (ps)
     - 78.5 / 67.9
     - 112.3 / 97.6
     - 55.6 / 48.1
   * - step (ps)
     - 10.6
     - 14.7
     - 7.6
   * - vddv - trip point (V)
     - 0.95
     - 0.95
     - 0.94
   * - starving current at the trip point against 160 uA (%)
     - -17 / -22 (slow / fast)
     - -45 / -49
     - -4 / -9
   * - starved nodes below the rail at the end of a 320 ps release (mV)
     - 20
     - 81
     - 3
   * - charge a conversion, stage with its line (fC)
     - 101
     - 87
     - 116

At the trip point the starving device is in triode at tt and ss_cold: the restoring inverter
switches late, when the output is 0.1 to 0.4 V, and the switch and cut above the starving
device drop most of the rest. The step therefore still follows the current that the switch
allows, and the line-average step reads 10.8, 13.3 and 7.4 ps at tt, ss_cold and ff_hot while
the span moves by +7% and -7% (vdl, nominal, below). Keeping the starving device saturated
down to that trip point needs a wider switch and cut or a larger overdrive margin, and the
power budget has neither. With 1 um arbiter inputs and a 0.35 ns release the same line read
10.1, 11.1 and 6.9 ps, so the arbiter's load on the taps moves the step at ss_cold by 20%.

Cells tried for the tracking of the step
---------------------------------------

With the cap_cmim corners at +-10% and the supply at -10% and +10%, a cell whose current follows
the mirror over the swing would give about the same step at all three corners. We tried five
changes to the release-form cell in the vernier_stage bench (schematic, nominal devices, the
replica scaled with each cell so one finger stays one finger of the cell). The current is the
slow cell's starving current at its trip point against 160 uA.

.. list-table::
   :header-rows: 1

   * - cell
     - fast / slow cell tt, ss_cold (ps)
     - step tt / ss_cold / ff_hot (ps)
     - step against tt, ss_cold / ff_hot
     - current at the trip point, tt / ss_cold / ff_hot
   * - as committed: starving device 4 x 1.35/0.7 um, switch 1.7 um, cut 2.1 um
     - 67.9 / 78.5, 97.6 / 112.3
     - 10.6 / 14.7 / 7.6
     - 1.39 / 0.71
     - -17% / -45% / -4%
   * - starving device 4 x 2.7/0.5 um, switch 3 um, cut 3.6 um
     - 62.5 / 71.1, 94.6 / 106
     - 8.6 / 11.5 / 5.9
     - 1.34 / 0.68
     - -6% / -30% / +5%, and the starved nodes 484 mV short of the rail after the release at
       ss_cold
   * - starving device 4 x 2.7/0.5 um, restoring NMOS 0.8 um
     - 67.1 / 77.2, 95.7 / 109
     - 10.2 / 13.4 / 7.2
     - 1.31 / 0.71
     - -9% / -40% / +7%
   * - restoring PMOS 6 um
     - 76.3 / 86.0, 107 / 120
     - 9.8 / 13.5 / 7.1
     - 1.38 / 0.73
     - -6% / -28% / +5%, trip point 0.39 / 0.23 / 0.56 V
   * - restoring PMOS 6 um, starving device 4 x 2.7/0.5 um, switch 3 um, cut 3.6 um
     - 66.1 / 75.0, 97.0 / 108
     - 8.9 / 11.5 / 5.9
     - 1.30 / 0.66
     - 0% / -15% / +10%, and 563 mV short of the rail after the release at ss_cold
   * - starving device next to the output, switch and cut at the rail (2.4 um each)
     - 133 / 144, 174 / 187
     - 10.7 / 12.9 / 9.0
     - 1.21 / 0.84
     - -20% / -45% / -4%, and 181 / 781 / 156 mV short of the rail after the release

Bringing the current nearer its target hardly moved the corners, so the current at the trip
point is not the cause. The waveforms of the committed cell show where the step builds up. We
timed the slow and fast starved nodes through the same levels and divided the slow cell's
extra capacitance by the growth of their time difference, which gives the current that the
step sees at each part of the swing:

.. list-table::
   :header-rows: 1

   * - corner
     - vdd to 0.8 V (uA)
     - 0.8 to 0.45 V (uA)
     - 0.45 to 0.3 V (uA)
     - restoring inverter trips at (V)
   * - tt
     - 116 to 199
     - 122 to 165
     - 68
     - 0.26
   * - ss_cold
     - 66 to 141
     - 127 to 140
     - 106
     - 0.13
   * - ff_hot
     - 179 to 249
     - 70 to 165
     - 83
     - 0.40

In the upper swing the switch fills the tail and the starving device's drain, which sat at vss
with the channel fully formed, so the starved node falls faster than the mirror current
allows. At tt 2.5 of the 11.0 fC that the switch carries before the trip stays there, the drain
reaches only 0.17 V against a Vdsat of 0.34 V, and the starving device carries 110 uA on average.
Below about 0.45 V the starving device is deep in triode and the step grows fastest. Neither
part alone sets the spread, because raising the trip point with a 6 um restoring PMOS left the
ratios at 1.38 and 0.73, and a starving device near its target current at the trip left them at
1.30 and 0.66. The ratios follow the NMOS corner and the supply together, as the switch's gate
drive does, and we have not isolated that term further.

A starving device that is already saturated when its switch closes needs a standing current through it,
because a precharged drain empties through the starving device within a few tens of
picoseconds, and 128 standing currents of 160 uA are far outside the power budget. With the
starving device next to the output its channel fills from the rail side and the corners come
closer, but the cell is twice as slow and does not return within the release. line_step,
code_gain, code_gain_supply_corrected, step_profile and stage_step_spread stay pending with the
committed cell's figures.

The same runs bear on the cell's speed at ss_cold, where the slow cell must take at most about
85 ps for stage 64 to decide within 7.5 ns. With 200 uA in place of 160 uA (four 50 uA fingers of
1.7/0.7 um, switch 2.1 um, cut 2.6 um, step capacitor 1.28 um square) the slow cell took 70.9,
101 and 50.4 ps at tt, ss_cold and ff_hot for steps of 10.7, 14.5 and 7.5 ps and the same charge
a conversion, so 64 stages would still end about 0.5 ns late at ss_cold. The cell's delay is
set more by the charge share below the switch than by the starving current, so last_decision
and vdl_speed stay pending too.

Held-pulse line and channel
---------------------------

The vdl bench now holds both edges of its two conversions until a release of 0.4 ns, as the
comparators hold theirs until rel, and its arbiter search releases every copy between the two
pulses. clockgen's rel lasts 0.40, 0.63 and 0.30 ns at tt, ss_cold and ff_hot (clockgen
bench), and at ff_hot the cells are back within 5 mV of the rail after 0.32 ns (vernier_stage).
The nominal line at each corner, clean-clone run, schematic:

.. list-table::
   :header-rows: 1

   * - figure (vdl, nominal)
     - tt
     - ss_cold
     - ff_hot
   * - line-average step (ps)
     - 10.79
     - 13.34
     - 7.42
   * - largest stage deviation from it
     - 9.3%
     - 4.3%
     - 11.0%
   * - first eight over last eight
     - 0.966
     - 0.966
     - 0.944
   * - converter span (ps)
     - 636.8
     - 683.1
     - 591.2
   * - code gain / supply-corrected
     - 58.9 / 58.9
     - 51.3 / 50.5
     - 79.5 / 79.0
   * - vddv - trip point (V)
     - 0.950
     - 0.935
     - 0.944
   * - last decision after the hold edge (ns)
     - 6.25
     - 8.24
     - 4.75
   * - endpoint INL of the nominal thresholds (LSB)
     - 0.16
     - 0.37
     - 0.27
   * - arbiter common offset, mean of 64 (ps)
     - 0.62
     - 0.36
     - 0.64

The supply-corrected figures above use this run's tt supply term (0.950 V). The five seeds of
each corner gave the DNL within the specification's +-0.7 LSB at every corner, the worst 0.65
and -0.66 LSB at ss_cold, with the step spread from the arrivals 1.4 to 1.8, 2.2 to 2.8 and 1.1
to 1.5 ps and the arbiter offset spread 0.89 to 1.01, 1.43 to 1.56 and 0.62 to 0.72 ps at tt,
ss_cold and ff_hot. The endpoint INL of those transistor thresholds alone reads 0.89 to 2.14 LSB
over the fifteen arrays, so the model's INL row, when it exists, starts from a line that misses
1 LSB.

The whole channel (clean-clone run, schematic) reads no decreasing code at any corner, ramp
errors of 0.62 / 0.31, 0.53 / 0.29 and 0.65 / 0.31 LSB (max / RMS) at tt, ss_cold and ff_hot over
62, 64 and 45 fitted samples, 1.50 mW at tt, code 0 for a 0.2 V sample right after a 0.79 V one
at every corner, and capture margins of 1.94 / 0.61 ns (setup / hold) at tt, 0.02 / 0.99 ns at
ss_cold and 3.54 / 0.45 ns at ff_hot. At ss_cold stage 64 decides 16 ps before enc_clk, and the
ramp spans codes 4 to 48 there. The ss_cold figures come from that run's own waveforms, read
again after the search for stage 64's decision was widened past the end of the period. The
wake near code 55 reads 122, 130 and 122 ns, and the power-down current 2.05 uA at ff_hot.

Stage and arbiter mismatch (W4, X1, X2)
---------------------------------------

``make stage-mismatch`` ran the vernier_stage and arbiter benches with 30 seeds each at tt and
ss_cold on the committed cell (schematic). The stage bench draws every device of the stage
under test and of the bias, so its step sigma also carries the replica's spread (vn sigma 12
and 23 mV), which moves the whole line's gain rather than one stage's step.

.. list-table::
   :header-rows: 1

   * - figure (30 seeds)
     - tt
     - ss_cold
     - budget
   * - step sigma, stage bench (ps)
     - 1.56
     - 2.26
     - 0.45
   * - slow / fast cell sigma (ps)
     - 1.35 / 1.01
     - 1.97 / 1.54
     -
   * - arbiter offset sigma (ps)
     - 0.77
     - 1.24
     - 0.8 / 1.1
   * - arbiter history, worst seed (ps)
     - -0.11
     - -0.22
     - 0.5
   * - charge a conversion, stage with its line (fC)
     - 101
     - 87
     -
   * - charge a conversion, arbiter deciding 1 / 0 (fC)
     - 17.2 / 14.1
     - 14.7 / 12.2
     -

The arbiter meets its tt budget and misses ss_cold by 13%. The step sigma is three to five times
its budget, close to the spread of the arrivals in the vdl samples (1.4 to 1.8 ps at tt and 2.2 to
2.8 ps at ss_cold), so the array carries it and the DNL rows still hold at five seeds. A step
sigma of 0.45 ps needs about 0.6% current matching between the two cells of a stage, which the
starving device alone would meet only at many times its present gate area, and that area is the
channel charge that the step already shares (see the tracking runs above).

Arbiter offset by device
------------------------

To find which devices carry the arbiter's offset, we moved one device parameter at a time by
one sigma of the kit's mismatch model, with every other device nominal, and bisected the flip
point after a 0. In sg13g2_moslv_mod_mismatch.lib, delvto and factuo have a sigma of
A/sqrt(m·W·L) with the A_VT and A_beta of the tool notes, so fingers (ng) do not enter and m
counts as area. W and L get a fixed 4 nm and 2 nm. These are hand runs of the arbiter bench's
deck through ``coptiq.stage``, with the arbiter's own draw off (mm_ok=0) and the one parameter
set by ``alter``. Each flip point takes eight halvings over +-2 ps about the nominal one, so its
step is 0.016 ps. At ss_cold some runs are still undecided 1.2 ns after the taps, and these are
read from the lower of the two decision nodes, because the bench's own reading of them closes
the bracket at the step where it happens. Schematic, the 1.5 um sizing, shift of the flip point
for one sigma on the slow side:

.. list-table::
   :header-rows: 1

   * - device, parameter (one sigma)
     - tt (ps)
     - ss_cold (ps)
   * - input NMOS 1.5/0.13 um, Vt (8.8 mV)
     - +0.513
     - +0.727
   * - input NMOS, beta (1.13%)
     - -0.130
     - -0.196
   * - input NMOS, L (2 nm)
     - -0.010
     - not run
   * - cross-coupled NMOS 1.5/0.13 um, Vt (8.8 mV)
     - +0.385
     - +0.623
   * - cross-coupled NMOS, beta (1.13%)
     - -0.080
     - -0.133
   * - cross-coupled NMOS, L (2 nm)
     - -0.065
     - -0.148
   * - reset PMOS 0.75/0.13 um, Vt (7.1 mV)
     - +0.017
     - +0.019
   * - hold PMOS 0.75/0.13 um, Vt (7.1 mV)
     - -0.065
     - -0.048
   * - hold PMOS, beta (1.06%)
     - +0.016
     - not run
   * - reset PMOS beta, output inverter Vt and beta
     - under 0.016
     - not run
   * - balance cap on decision_fast, +0.2 fF
     - -0.532
     - -0.652

The fast side mirrors the slow side: its input and cross-coupled thresholds give -0.494 and
-0.389 ps at tt and -0.768 and -0.652 ps at ss_cold. The root-sum-square over both sides is 0.93
ps at tt and 1.45 ps at ss_cold. This matches the spread over the 64 arbiters of each vdl seed
(0.89 to 1.01 and 1.43 to 1.56 ps) and lies above the 0.77 and 1.24 ps of ``make
stage-mismatch``. A sigma from 30 samples is only known to about 13%, so those 30 seeds drew
low.

The two NMOS thresholds carry 93% of the variance at tt (input 58%, cross-coupled 34%) and
92% at ss_cold. The NMOS betas add 0.22 ps in quadrature at tt, and the PMOS devices, the
output inverter and the W and L draws together 0.13 ps. We read the cross-coupled share as the
stack node's precharge. Between conversions the cross-coupled device charges the stack node in
subthreshold, so its threshold sets how much charge the input device removes before the race.
The same precharge carries the history when one side returns late (below).

The balance cap sets the common offset, 2.7 ps per fF at tt and 3.3 ps per fF at ss_cold, so
the drawn decision nodes have to match within about 0.1 fF, but it adds nothing to the spread.

Sizes tried
~~~~~~~~~~~

Each row below is a hand run of the arbiter bench with the changed devices (schematic). Its
threshold shifts are for the slow side, and the sigma estimate is the root-sum-square of the
input and cross-coupled thresholds on both sides, which leaves out about 0.25 ps at tt and 0.4
ps at ss_cold in quadrature. The charge is the change against the 1.5 um sizing at tt, of the
arbiter's rail (mean of deciding 1 and 0) and of the tap drivers' rail. Sizes are input NMOS
(W/L), cross-coupled NMOS, reset PMOS and hold PMOS in um, at L = 0.13 um unless given.

.. list-table::
   :header-rows: 1

   * - sizing
     - input / cross Vt shift, tt (ps)
     - same, ss_cold (ps)
     - sigma estimate tt / ss_cold (ps)
     - kickback tt (ps)
     - history ss_cold (ps)
     - decision writing 1, tt (ps)
     - charge, arbiter + taps (fC)
   * - 1.5, 1.5, 0.75, 0.75 (before)
     - 0.51 / 0.39
     - 0.73 / 0.62
     - 0.91 / 1.35
     - 0.33
     - -0.14
     - 139
     - 0
   * - 1.5, 3, 0.75, 0.75
     - 0.51 / 0.29
     - not run
     - 0.83 / not run
     - 0.31
     - not run
     - 142
     - +3.1 + 0.0
   * - 3, 1.5, 0.75, 0.75
     - not run
     - not run
     - not run
     - 0.69
     - not run
     - 127
     - +1.6 + 6.1
   * - 1.5/0.26, 3, 0.75, 0.75
     - 0.36 / 0.33
     - not run
     - 0.69 / not run
     - -0.45
     - not run
     - 155
     - +4.4 + 4.6
   * - 2/0.2, 3, 0.4, 0.4
     - 0.35 / 0.28
     - 0.46 / 0.45
     - 0.64 / 0.90
     - -0.20
     - -0.70
     - 139
     - +3.8 + 4.5
   * - 2/0.2, 3, 0.75, 0.4
     - not run
     - 0.49 / 0.42
     - not run / 0.91
     - 0.24
     - -0.24
     - 139
     - +4.2 + 5.9
   * - 1.5/0.2, 2.5, 0.75, 0.4
     - 0.41 / 0.32
     - 0.57 / 0.50
     - 0.73 / 1.06
     - -0.17
     - -0.24
     - 143
     - +1.6 + 2.4
   * - 1.75/0.2, 3, 0.75, 0.4 (chosen)
     - not run
     - not run
     - see below
     - -0.17
     - -0.38
     - 142
     - +3.7 + 4.2

Kickback grows with the input device's width and turns negative with its length, so the input
area comes from length. With the input device above the cross-coupled one, which keeps the
stack node at vss, the decision node swings on the input's gate-drain capacitance while the
tap is still rising, and kickback read 2.79 ps at tt (1.5 um devices). A reset PMOS of 0.4 um
returns the last winner's decision node late, so its stack node charges later than the other
and the history at ss_cold reads -0.70 ps. A 0.55 um reset with the stack node between the
fingers read -0.42 ps there and no lower offset.

Each fC a conversion costs 9.6 uW over 64 arbiters at 125 MS/s and 1.2 V. The sizing that
meets both budgets by about 10% in the estimate (2/0.2 um inputs and 3 um cross-coupled
devices with the 0.75 um reset) adds 10.2 fC, or 98 uW, which would put the channel's 1.507 mW
at tt over 1.6 mW. The cheaper 1.5/0.2 um sizing (40 uW) leaves ss_cold at or over its budget.
The array takes a sizing between them.

Chosen sizing
~~~~~~~~~~~~~

The arbiter now has 1.75/0.2 um input NMOS, 3/0.13 um cross-coupled NMOS in two fingers with
the decision node between them, 0.75 um reset PMOS and 0.4 um hold PMOS, with the output
inverter and the 2 fF balance as before (10 MOS). The ``arbiter`` bench, ``signoff sim``,
schematic, nominal devices, before and after:

.. list-table::
   :header-rows: 1

   * - figure
     - tt, before
     - tt, after
     - ss_cold, before
     - ss_cold, after
     - ff_hot, before
     - ff_hot, after
   * - flip point after 0 / after 1 (ps)
     - 0.65 / 0.70
     - 0.63 / 0.72
     - 0.35 / 0.48
     - 0.39 / 0.77
     - 0.64 / 0.69
     - 0.70 / 0.70
   * - history (ps)
     - -0.04
     - -0.09
     - -0.14
     - -0.38
     - -0.05
     - 0.00
   * - kickback (ps)
     - 0.33
     - -0.17
     - -0.18
     - -0.27
     - 0.30
     - -0.26
   * - decision at 5 ps, writing 1 / 0 (ps)
     - 139 / 36
     - 142 / 32
     - 244 / 77
     - 251 / 65
     - 88 / 22
     - 90 / 22
   * - charge a conversion without the line, written 1 / 0 (fC)
     - 17.2 / 14.1
     - 20.9 / 17.9
     - 14.7 / 12.2
     - 17.6 / 15.0
     - 20.4 / 16.7
     - 25.3 / 21.7
   * - tap drivers' charge, written 1 (fC)
     - 65.3
     - 69.5
     - 57.0
     - 60.1
     - 74.2
     - 79.2

The three arbiter rows hold at every corner. At ss_cold both searches close on a run still
undecided at its end, so the history there is as coarse as that step. Five drawn seeds read
-0.24 ps (below). The
decision writing 1 is 3 ps later at tt and 8 ps later at ss_cold, which stage 64 adds to
last_decision. The charge rises by 3.7 fC on the arbiter's rail and 4.2 fC on the tap drivers'
at tt, 7.9 fC a conversion, or 76 uW over 64 arbiters at 125 MS/s and 1.2 V, so the channel's
power row should read about 1.58 mW at tt against 1.6 mW.

Offset spread of the chosen sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt the ``arbiter`` bench ran 30 samples through ``signoff sim`` (seeds 1 to 30, the seeds of
``make stage-mismatch``), schematic. At ss_cold the same seeds ran as hand runs of the bench's
deck, each a probe and a flip point after a 0 bisected over +-8 ps in seven halvings, with the
corner's mismatch libraries and seed as signoff writes them, because the full bench at both
corners did not fit the time. Undecided runs are read from the decision nodes as above. On tt
seeds 1 and 2 the hand runs gave 0.478 and 0.601 ps against the bench's 0.509 and 0.632 ps
after a 0, the same draw within the bracket. The full bench on ss_cold seeds 1 to 5 (``signoff
sim``, 5 samples) read 0.07 ps above the hand runs on four seeds and 0.20 ps on the fifth, where
its search closed on an undecided run, and history -0.24 ps on every seed.

.. list-table::
   :header-rows: 1

   * - figure (30 seeds)
     - tt, before
     - tt, after
     - ss_cold, before
     - ss_cold, after
     - budget
   * - offset sigma (ps)
     - 0.77
     - 0.61
     - 1.24
     - 0.84 (after a 0)
     - 0.8 / 1.1
   * - offset mean (ps)
     -
     - 0.73
     -
     - 0.38
     - 2
   * - largest offset (ps)
     -
     - 2.13
     -
     - 2.70
     -
   * - history, worst seed (ps)
     - -0.11
     - -0.16
     - -0.22
     - -0.24 (seeds 1 to 5)
     - 0.5
   * - kickback, worst seed (ps)
     -
     - -0.20
     -
     - -0.32 (seeds 1 to 5)
     - 0.5
   * - charge a conversion, deciding 1 / 0 (fC)
     - 17.2 / 14.1
     - 20.9 / 17.9
     - 14.7 / 12.2
     - 17.6 / 15.0 (nominal)
     -

On the same seeds the sigma fell by a factor of 0.79 at tt and 0.67 at ss_cold. The 1.5 um
sizing's spread from its device shifts (0.93 and 1.45 ps) agrees with the vdl samples, so by the
same factors the 64 arbiters of a vdl seed should spread by about 0.73 ps at tt and 0.98 ps at
ss_cold, which the vdl samples have still to confirm. The kickback of every tt seed lies
between -0.20 and +0.16 ps.

The resized arbiter is not in the array. With the faster delay cells (240 uA, about 42 uW more
over the line) and the clock drivers' changes (about 7 uW) the channel's power row at tt is
already near 1.56 mW by estimate, and 76 uW more would take it over 1.6 mW. The array keeps the
1.5 um arbiter, whose offset spread over the 64 arbiters of each ss_cold vdl seed reads 1.27 to
1.59 ps with the faster cells, and the arbiter part of vdl_mismatch stays pending.

Step mismatch by device
-----------------------

We shifted one device at a time by its own sigma in the vernier_stage bench, cut short after the
first edges (hand runs, nominal models, schematic), and read both cell delays. The threshold moved
by A_VT/sqrt(WL) through the PSP instance's delvto and the current factor by A_beta/sqrt(WL)
through factuo, with W the width of all fingers together, as the kit's mismatch library takes it (m
multiplies the area, ng does not). The step capacitor moved by 1%/sqrt(area) of its capacitance.
The kit also draws every device's length and width, with a sigma of 2 nm and 4 nm whatever the
size. A 2 nm longer restoring PMOS delays its cell as much as a 9 mV higher threshold, so its
length has a row of its own, measured on that device alone. Lengthening every switch or every cut
by 2 nm, or widening every switch by 4 nm, moved the delays by less than 0.02 ps, and those terms
are left out.

Each row is the root-sum-square over the slow and fast cells of the change in the step. The
bias rows move every stage of the line alike, so they set the line's gain rather than one
stage's DNL, and the stage with its neighbours is the share that the DNL sees.

.. list-table::
   :header-rows: 1

   * - one sigma, change in the step (ps)
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
   * - switch, threshold and current factor
     - 1.03
     - 0.69
     - 1.97
     - 1.28
   * - cut
     - 0.21
     - 0.25
     - 0.56
     - 0.66
   * - starving device
     - 0.12
     - 0.07
     - 0.10
     - 0.06
   * - restoring PMOS, threshold and current factor
     - 0.40
     - 0.36
     - 0.60
     - 0.56
   * - restoring PMOS, length
     - 1.02
     - 0.89
     - 0.95
     - 0.82
   * - restoring NMOS, release switch and pull-up
     - 0.04
     - 0.03
     - 0.04
     - 0.04
   * - step capacitor
     - 0.08
     - 0.07
     - 0.11
     - 0.09
   * - restoring inverters in front, arbiter inputs and next switches
     - 0.35
     - 0.32
     - 0.44
     - 0.39
   * - stage with its neighbours
     - 1.57
     - 1.25
     - 2.39
     - 1.80
   * - bias: reference, pb mirror, vn and vp replicas
     - 0.22
     - 0.15
     - 0.28
     - 0.22
   * - sum
     - 1.58
     - 1.26
     - 2.40
     - 1.81
   * - 30 seeds, vernier_stage
     - 1.56
     - 1.35
     - 2.26
     - 1.86

The sum agrees with the 30 seeds only with the length of the restoring PMOS in it. Without any
length term the committed cell summed to 1.16 and 2.17 ps. The starving device, whose area the
budget was written around, carries almost nothing, because it sits in triode under the switch
for the whole swing. Two terms set the spread:

- The switch carries the current of the upper swing. Its gate is still rising and the starving
  device's drain is still near vss, so the switch fills the tail and the foot at up to 200 uA
  while the starving device carries 50 to 100 uA, and the switch's threshold sets how fast the
  starved node falls.
- The restoring PMOS trips late on the starved ramp (0.26 V at tt, 0.13 V at ss_cold), where the
  ramp is slowest, so its threshold and its length turn into time at a poor rate.

Nearly every term scales with the cell's own delay, so a faster cell at the same relative spread
gives a smaller step sigma. We raised the starving current by half, which shortens the cell without
more charge in the starving device (its gate is on a DC line and its drain charge comes out of the
starved node, which empties anyway), gave the switch half as much area again, and halved the
restoring PMOS's drain on the output with a second finger:

.. list-table::
   :header-rows: 1

   * - device
     - before
     - after
   * - starving device
     - 4 x 1.35/0.7 um, 160 uA
     - 6 x 1.35/0.7 um, 240 uA
   * - switch
     - 1.7/0.13 um, 2 fingers
     - 2.55/0.13 um, 2 fingers
   * - restoring PMOS
     - 3/0.13 um, 1 finger
     - 3/0.13 um, 2 fingers
   * - release pull-up, shared by the two cells
     - 8 x 1/0.13 um
     - 12 x 1/0.13 um
   * - step capacitor
     - 1.14 um square, 2.1 fF
     - 1.31 um square, 2.8 fF

The cut, the release switch, the restoring NMOS and the arbiter are unchanged, the stage keeps
23 MOS, and the chains differ only by the step capacitor. The bias is unchanged. Its vn replica
is one finger of the starving device under 0.43 um and 0.53 um devices, which are now a sixth of
the cell's switch and still a quarter of its cut, and its vp replica is one of the twelve
fingers of the pull-up. The cut stays at 2.1 um because it loads relb, which 132 cells share.

The stage bench, schematic, before and after (the bench's line stand-ins grew with the gates
they stand for, cline_n from 10 to 15 pF and cline_p from 1 to 1.5 pF):

.. list-table::
   :header-rows: 1

   * - figure (vernier_stage)
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
     - ff_hot before
     - ff_hot after
   * - slow / fast cell (ps)
     - 78.5 / 67.9
     - 68.7 / 58.8
     - 112.3 / 97.6
     - 100.5 / 86.3
     - 55.6 / 48.1
     - 48.6 / 41.7
   * - step (ps)
     - 10.59
     - 9.92
     - 14.68
     - 14.20
     - 7.57
     - 6.90
   * - step against tt
     -
     -
     - 1.39
     - 1.43
     - 0.71
     - 0.70
   * - vddv - trip point (V)
     - 0.949
     - 0.983
     - 0.953
     - 0.972
     - 0.938
     - 0.984
   * - starving current at the trip point, slow / fast (uA)
     - 132 / 125
     - 176 / 163
     - 88 / 81
     - 110 / 99
     - 153 / 146
     - 208 / 195
   * - the same against the replica fingers (160 and 240 uA)
     - -17% / -22%
     - -27% / -32%
     - -45% / -49%
     - -54% / -59%
     - -4% / -9%
     - -13% / -19%
   * - starving device Vds - Vdsat at the trip point, slow (mV)
     - -185
     - -208
     - -349
     - -357
     - -149
     - -187
   * - starved nodes below the rail after a 320 ps release (mV)
     - 20.5
     - 20.5
     - 80.7
     - 93.1
     - 3.3
     - 2.6
   * - taps above vss after the release (mV)
     - 0.34
     - 0.35
     - 15.4
     - 19.3
     - 0.13
     - 0.14
   * - charge a conversion, stage with its line (fC)
     - 101.3
     - 105.7
     - 87.2
     - 90.7
     - 115.8
     - 120.8
   * - power-down leakage a stage (nA)
     - 0.054
     - 0.064
     - 0.005
     - 0.005
     - 8.64
     - 9.90
   * - step sigma, 30 seeds (ps)
     - 1.56
     - 1.35
     - 2.26
     - 1.86
     -
     -
   * - slow / fast cell sigma, 30 seeds (ps)
     - 1.35 / 1.01
     - 1.37 / 0.93
     - 1.97 / 1.54
     - 1.82 / 1.31
     -
     -

The step sigma falls by 13% at tt and 18% at ss_cold, to 0.136 and 0.131 of the step, against
0.147 and 0.154 before. It is still three to four times the budget of 0.45 ps. The slow cell at
ss_cold is 12 ps faster, and the charge a conversion is 4% higher, about 44 uW over 66 stages at
125 MS/s. The step tracks the corners slightly worse, because the stack under the larger current
sits deeper in triode at ss_cold. The release is within 3 mV of the rail at ff_hot, where clockgen
gives the shortest release (0.30 ns). At ss_cold the bench's 320 ps release leaves the starved
nodes 93 mV low, where clockgen gives 630 ps.

We split the stage's rail in a hand run at tt to see where the charge goes. The release
pull-up draws 35.4 fC before and 39.6 fC after, the two restoring inverters 27.6 and 27.8 fC,
and the arbiter 38.3 fC in both. The increase is the larger starved nodes, which the pull-up
refills after every conversion.

The starving gates load vn with 60 fF a cell at tt against 40 fF before (PSP cgg at the
operating point, Vds = 0), so the array's 132 cells put 7.9 pF on vn instead of 5.3 pF, and the
pull-ups put 0.46 pF on vp instead of 0.31 pF. A hand run of the bias alone with those loads
(nominal, schematic) settles vn within 1 mV of its final level 106, 99 and 128 ns after PD falls
at tt, ss_cold and ff_hot, against 125, 171 and 121 ns with the old loads.

The sizings tried on the way, each with the stage's share of the step sigma from the switch,
cut, starving device and restoring PMOS rows, the step capacitor and the restoring PMOS length
(hand runs at tt, schematic, bias unchanged unless noted). From the fourth row on, the restoring
PMOS has two fingers.

.. list-table::
   :header-rows: 1

   * - sizing (changes against the committed cell)
     - slow / fast cell (ps)
     - step (ps)
     - stage sigma (ps)
     - charge (fC)
   * - committed cell
     - 78.5 / 67.9
     - 10.59
     - 1.54
     - 101.3
   * - switch 3.4 um, 4 fingers
     - 82.7 / 73.7
     - 9.01
     - 1.47
     - 113.3
   * - restoring PMOS 4.5/0.2 um
     - 109.9 / 99.5
     - 10.41
     - 1.73
     - 120.3
   * - restoring PMOS in 2 fingers
     - 73.8 / 63.3
     - 10.53
     - 1.44
     - 97.7
   * - restoring PMOS 4 um in 2 fingers
     - 74.7 / 64.5
     - 10.17
     - 1.51
     - 103.7
   * - switch 3.4 um in 4 fingers, restoring PMOS 4 um in 2 fingers
     - 77.8 / 69.0
     - 8.73
     - 1.35
     - 115.6
   * - 8 starving fingers, restoring PMOS in 2 fingers, 1.6 um capacitor
     - 70.1 / 55.0
     - 15.07
     - 1.32
     - 99.8
   * - 8 starving fingers, switch 3.4 um, cut 4.2 um, 1.6 um capacitor
     - 61.3 / 50.8
     - 10.40
     - 1.07
     - 113.2
   * - 8 starving fingers, switch 2.55 um in 3 fingers, 12 pull-up fingers, 1.35 um capacitor
     - 65.6 / 56.0
     - 9.56
     - 1.14
     - 104.9
   * - the same with a 1.45 um capacitor and the bias's replica switch and cut at 1/8 (vn 0.86 V)
     - 63.4 / 53.6
     - 9.83
     - 1.09
     - 105.3
   * - 6 starving fingers, switch 2.55 um in 3 fingers, 16 pull-up fingers, 1.31 um capacitor
     - 69.4 / 59.4
     - 10.04
     - 1.22
     - 104.9
   * - the same with restoring PMOS 3.45/0.15 um
     - 76.5 / 66.4
     - 10.04
     - 1.18
     - 109.5
   * - 6 starving fingers, switch 1.7 um, 12 pull-up fingers, 1.2 um capacitor
     - 67.3 / 57.5
     - 9.73
     - 1.32
     - 97.9
   * - 6 starving fingers, switch 2.55 um in 2 fingers, 12 pull-up fingers (chosen)
     - 68.7 / 58.8
     - 9.92
     - 1.21
     - 105.7

Eight fingers gave a little less spread at tt but the same at ss_cold (1.76 ps against 1.78 ps
for six), and a step of 1.52 times tt's there. A longer restoring PMOS cuts its length term but
slows the cell by more than it gains. The switch's share now falls only with more switch area,
whose gate is on the previous cell's output and costs charge every conversion. With the 1.7 um
switch the six-finger cell draws less charge than the committed one, but its stage share at
ss_cold is 2.13 ps against 1.75 ps with the 2.55 um switch (the same rows, hand runs).

First stage and the step profile
--------------------------------

The array's first stage was a copy of a stage without the step capacitor, so stage 1 saw slow
and fast input edges of the same shape while every later stage sees the slow edge from a cell
with the capacitor. The first stage is now a whole vernier_stage with its decision left open,
at the same device count. Nominal line, hand runs of the vdl bench after the change
(schematic), with the clean-clone figures before it in brackets:

.. list-table::
   :header-rows: 1

   * - figure (vdl, nominal)
     - tt
     - ss_cold
     - ff_hot
   * - line-average step (ps)
     - 10.81 (10.79)
     - 13.34 (13.34)
     - 7.43 (7.42)
   * - stage 1 step (ps)
     - 10.51
     - 14.00
     - 7.19
   * - largest stage deviation
     - 2.8% (9.3%)
     - 5.0% (4.3%)
     - 3.6% (11.0%)
   * - first eight over last eight
     - 0.974 (0.966)
     - 0.970 (0.966)
     - 0.953 (0.944)
   * - last decision (ns)
     - 6.26 (6.25)
     - 8.25 (8.24)
     - 4.76 (4.75)

The remaining profile is a rise over the first 16 stages (10.5 to 10.83 ps at tt, 7.19 to
7.43 ps at ff_hot) and, at ff_hot, over the last eight (to 7.65 ps). A tt run with the measured
conversion's edges 0.6 ns apart in place of 1 ns left the first 16 steps unchanged, so the rise
follows the position in the line and not the edge difference. The same run shows the steps
falling by up to 1 ps where the two edges meet (9.76 ps at tt), which a single conversion far
from its crossing does not see. vddv sags by 2.7 mV over the first 16 stages, but 3 mV less on
the stage's own rail moved its step by 0.01 ps (vernier_stage, tt), so the sag is not the
cause.

The cause is the header. The conversion burst of about 1.1 mA sagged vddv by 3.6 mV through
the 2040 um header, and the sag builds up while only the slow chain runs and recovers once only
the fast chain runs. The slow and fast cells of a stage fire up to 1 ns apart, so in the first
and last stages they met different levels of vddv, which moves the restoring inverter's trip
point while the starved node's rest level stays where the release left it. A single stage on
its own rail moves both cells alike, which is why the stage bench saw no effect. A 3 ns later
measured conversion (tt) left the profile at 0.974, so it is not the return from the release.
The header is now 8160 um (about 1 ohm at tt, 0.39 uA off at ff_hot) with a two-inverter pd
driver, which turns it on 5.3 ns after pd falls at tt and 6.9 ns at ss_cold (hand runs of the
header and driver alone). Hand runs of the vdl bench, nominal, schematic, before the change in
brackets:

.. list-table::
   :header-rows: 1

   * - figure (vdl, nominal)
     - tt
     - ff_hot
   * - vddv sag in the measured conversion (mV)
     - 0.75 (3.6)
     - 1.17
   * - line-average step (ps)
     - 10.93 (10.80)
     - 7.51 (7.43)
   * - largest stage deviation
     - 0.55% (3.0%)
     - 0.80% (3.6%)
   * - first eight over last eight
     - 0.998 (0.974)
     - 0.999 (0.953)
   * - nominal array DNL max / min (LSB)
     - 0.006 / -0.006 (0.024 / -0.030)
     - 0.008 / -0.013
   * - nominal array endpoint INL (LSB)
     - 0.009 (0.160)
     - 0.026
   * - last decision (ns)
     - 6.27 (6.27)
     - 4.76 (4.76)

In the channel the lag between the chains is the code, so the former profile was a
code-dependent error of the whole transfer as well as a DNL row.

At ss_cold the same change brought the ratio from 0.970 to 0.987 and the largest stage
deviation from 5.0% to 2.5% (vdl, nominal, hand run). The line-average step reads 13.69 ps,
the last decision 8.29 ns and the code gain 49.9. What is left there has two parts:

- Stages 2 to 18, whose arbiters held a 1 from the first conversion, step 13.45 to 13.55 ps,
  and the later stages, which held a 0, step 13.78 ps. Their arbiter offsets, searched with the
  same history, read 0.51 and 0.30 ps. The held decision therefore still moves the taps of its
  stage after the release, which the line's thresholds and DNL include. At tt and ff_hot the
  two groups differ by under 0.05 ps.
- The last four steps fall to 13.35 ps once the slow edge has left the line, while vn moves
  by 0.2 mV. At ss_cold the starving devices have the least overdrive, so vn carries more weight
  there than at the other corners.

These ss_cold runs still released the line for 0.4 ns and lagged the measured conversion by
1.0 ns (see "Line with the faster cells and the corner's release" below). With the faster cells,
the corner's release and a 1.3 ns lag, the ratio reads 0.994, the stages that held a 1 step
0.1 ps short of the others, and the last steps no longer fall.

Line with the faster cells and the corner's release
---------------------------------------------------

With the 240 uA cells the vdl bench first read a line-average step of 12.96 ps at ss_cold, but
that bench released the line for 0.4 ns at every corner, while clockgen's rel lasts 0.63 ns at
ss_cold. After the short release the starved nodes had not reached their rest level, which
shortened the slow cells more than the fast ones. The bench now releases for as long as rel lasts
at the corner and starts the measured conversion 0.5 ns after the release ends, as at tt. At
ss_cold the edges of that conversion then came within 40 ps of each other at stage 64, and the last
ten steps fell by up to 0.9 ps where the two chains interact, so the measured lag is now 1.3 ns.
The ss_cold figures of earlier runs came from the short release, which read the faster cells' step
14% low.

Nominal line, hand runs of the vdl bench with the faster cells and the wider header (schematic,
tt and ff_hot with the 1.0 ns lag, before the arbiter resizing):

.. list-table::
   :header-rows: 1

   * - figure (vdl, nominal)
     - tt
     - ss_cold
     - ff_hot
   * - line-average step (ps)
     - 10.23
     - 15.19
     - 6.91
   * - largest stage deviation
     - 0.8%
     - 0.9%
     - 2.3%
   * - first eight over last eight
     - 0.994
     - 0.994
     - 0.990
   * - last decision (ns)
     - 5.65
     - 7.76
     - 4.32
   * - code gain
     - 62.2
     - 45.0
     - 85.8
   * - vddv - Vm (V)
     - 0.984
     - 0.971
     - 0.987
   * - nominal array endpoint INL (LSB)
     - 0.04
     - 0.05
     - 0.08

The step still follows the MOS corner: 1.48 times its tt value at ss_cold and 0.68 times at
ff_hot, so the code gain spreads further than before, and the supply term does not explain it.

Clean-clone run of the held-pulse array
---------------------------------------

A clean clone of commit e28791e ran ``.ci/run`` alone on the 8 cores with an empty HOME in 60.4
minutes (make test 3,617 s, of which the spec check 3,576 s), with 421 CPU-minutes and 700% of
a core on average. It ended SIGNOFF FAIL: the array's new rows and the DNL, wake and ss_cold
ramp rows that it meets were not yet reflected in signoff/pending, and the ss_cold channel
stopped on the narrow decision search. Both faults were caught. signoff starts the vdl samples
first, then the other runs in the order of the locked rows.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - runs
     - MOS a run
     - channel cycles
     - Newton iterations
     - CPU (min)
     - command wall time (min)
   * - vdl, each corner
     - 5 samples + 1 nominal
     - 1,511 (line), about 1,150 (each search deck)
     -
     - not printed
     - about 177 for all 18, from the total less the rest
     - 9.4 to 11.5 a run
   * - channel, tt / ss_cold / ff_hot
     - 4 segments + 1 under-range run
     - 1,747
     - 4 x 21.1 + 6.1
     - 209,853 / 222,424 / 194,704
     - 59.1 / 61.2 / 55.6
     - 31.6 / 32.3 / 29.5
   * - wake, tt / ss_cold / ff_hot
     - 1
     - 1,747
     - 28, after 4 in power-down
     - 66,833 / 55,407 / 63,709
     - 17.3 / 14.1 / 16.9
     - 17.4 / 14.2 / 16.9
   * - vtc, each corner
     - 1
     - about 290
     -
     - not printed
     - 3.7 to 4.0
     - 3.7 to 4.0
   * - arbiter, each corner
     - 20 to 24 short decks
     - about 135
     -
     - not printed
     - 2.0 to 2.4
     - 1.2 to 1.4
   * - clockgen, sampler_ron, cosim_smoke, encoder, encoder_flow
     -
     -
     -
     -
     - about 2
     - 2.9 for the flow

The channel and wake CPU are each deck's own elapsed time. The vdl decks print no statistics,
so their CPU is the run's total less the other benches. A channel Newton iteration now costs
about 17 ms of CPU against 25 to 31 ms for the first-cut array, because the array holds 1,511
MOS in place of 2,311, and a converting cycle still takes about 2,300 iterations. The channel
commands ran their five decks two at a time and took 30 to 32 minutes. The vdl runs are now
the largest share: the arbiter search simulates ten steps of 64 arbiters, each in a nominal
stage with a nominal next stage.

A second clean clone, of commit 50bb88a with the pending list written from the run above, the
widened decision search and the tt supply term of 0.950 V, ran ``.ci/run`` the same way in 61.5
minutes (make test 3,684 s) and ended SIGNOFF OPEN with exit 0, 22 of 32 rows passed and the
rest on the pending list.


Clean-clone run with the faster line
------------------------------------

A clean clone of commit 8903a30 (faster cells, wider header, the corner's release in the vdl
bench, the clock drivers' changes) ran ``.ci/run`` alone on the 8 cores with an empty HOME in
59.4 minutes (make test 3,558 s, of which the spec check 3,490 s), with 402 CPU-minutes. It
ended SIGNOFF FAIL on one item, step_profile, which was met at every corner but still on the
pending list, and 28 of 38 spec items passed. The DNL rows were met at every corner on the five
seeds (worst 0.47 and -0.58 LSB), wake at 58 to 106 ns, power at 1.576 mW (tt) and pd_current at
3.86 uA (ff_hot). The channel at ss_cold converts with 0.19 ns of capture setup margin, against
0.02 ns before.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - runs
     - MOS a run
     - Newton iterations
     - deck time (min)
     - command wall time (min)
   * - vdl, each corner
     - 5 samples + 1 nominal
     - 1,515 (line), about 1,150 (each search deck)
     - not printed
     - not printed
     - 4.9 to 8.7 a run
   * - channel, tt / ss_cold / ff_hot
     - 4 segments, an under-range run and the bias operating point
     - 1,751
     - 248,071 / 266,364 / 250,486
     - 120 / 126 / 119
     - 28.1 / 29.5 / 27.9
   * - wake, tt / ss_cold / ff_hot
     - wake, power-down and their operating points
     - 1,751
     - 67,976 / 64,526 / 70,185
     - 31.6 / 31.7 / 30.5
     - 31.8 / 32.1 / 30.7
   * - arbiter, each corner
     - 24 short decks
     - about 135
     - not printed
     - not printed
     - 1.4 to 1.5
   * - clockgen, sampler_ron, sampler_stress, wake_boost, vtc, cosim_smoke, encoder, encoder_flow
     -
     -
     -
     - under 3 a corner
     - 3.0 for the flow

The deck time is each deck's own elapsed analysis time, summed over the command's decks. While
the channel's five decks run beside the other jobs there are more runs than cores, so these sums
exceed the CPU the decks got, and only the run's total of 402 CPU-minutes is a CPU figure. Since
the ramp segments warm up for 10, 9 and 12 cycles, a channel corner takes about twice the deck
time of the earlier ledger, and the channel commands still end inside 30 minutes. The vdl samples start first and the nominal vdl runs last, so the run's end is
set by the nominal vdl runs after the channel and wake commands.

A clean clone of the next commit, 46b3012, which only takes step_profile off the pending list,
ran ``.ci/run`` the same way in 45.4 minutes (make test 2,723 s, 325 CPU-minutes) with the same
figures, and ended SIGNOFF OPEN with exit 0 (28 of 37 spec items passed, 3 of 3 faults caught).

Sampler and clock-driver stress (V10)
-------------------------------------

The sampler_stress bench runs a channel without its delay line (bias, clockgen, two samplers,
discharges and comparators) over two cycles and reads all six terminal pairs of every
sampler and clock-driver device from the simulated netlist. Gate to bulk counts as gate to
channel while the gate is more than 0.3 V past source or drain, and the MIMs are printed apart.
The unit benches take vlift and v0 from the bias block.

At ff_hot the supply equals the row's 1.32 V, so every excursion of a node past a rail counts
in full. We traced each kick on the sampler_stress waveforms at ff_hot by the coupled nodes
that moved in the 30 ps before its peak, weighted by device width, and checked the large ones
by changing the device concerned. doc/failures.rst describes the sources. Largest excursion
past the rail (mV, positive above vdd, negative below vss), sampler_stress, ff_hot, schematic:

.. list-table::
   :header-rows: 1

   * - node, edge
     - source of the kick
     - before
     - attempt 3
   * - trk_d0, track
     - masked clk edge, clk PMOS channel charge
     - +84
     - +58
   * - trk_d0, hold
     - own driver, clk devices
     - -65
     - -57
   * - bot_n, track
     - masked clk edge, clk PMOS channel charge
     - +79
     - +43
   * - trkl_top, botl_top, track
     - clk PMOS channel charge
     - +60, +57
     - +28, +21
   * - hold, hold / track
     - own driver, xgatena
     - -70 / +45
     - -49 / +35
   * - trk_n, hold
     - own driver and liftl_mid through xliftlna
     - -50
     - -19
   * - lift_n, hold
     - hold through xliftlpb, then own driver
     - +55
     - +55
   * - trk_d1, hold
     - own driver
     - +47
     - +27
   * - trk, hold
     - bottom-plate gate that trk drives
     - +35
     - +33
   * - bot, hold
     - own driver
     - +44
     - +46
   * - dis, track
     - own driver, liftl_top through xliftlpc
     - +50
     - +54
   * - botb and liftb, track
     - plate through the dummies as top reconnects
     - +44 and +26
     - +44 and +26
   * - trkb, track
     - own driver
     - +22
     - +20
   * - plate, hold
     - top switch gate onto top while the plate floats
     - -65
     - -60

We made three attempts, each followed by the same runs:

- Attempt 1. In the bottom-plate and track NANDs the clk PMOS went from 6 to 4 um and the pd
  PMOS from 6 to 12 um, and the holding PMOS grew to 4.5 and 4 um. A 0.5 um NMOS on trk
  holds liftl_mid at vss in track, hold carries 10 fF, the trk_n driver is 2.5/5 um, and
  2 fF MIMs go from clk onto trk_d1, from hold onto trk_n, from trk_pass onto lift_n and from
  trk_n onto trkb. lift_n's holder grew from 2 to 3 um.
- Attempt 2. 2 fF MIMs from clk onto trk and bot, the track NAND's clk PMOS at 5 um to win
  back the hold edge, and a 0.5 um keeper on the en gate's middle node.
- Attempt 3. lift_n's holder back to 2 um and trk_d0's to 3.5 um, with xliftlpc at 3.5 um and
  the trk_d0 pull-down at 2.3 um, which bring back the track edge. The MIM onto bot was
  dropped, because it moved the tracking error that sampler_boost reads at the clk edge from
  -0.24 to -0.43 mV at tt. Attempt 3 reads -0.25 mV.

sampler_stress, ff_hot, schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - attempt 1
     - attempt 2
     - attempt 3
   * - worst terminal pair (V)
     - 1.415
     - 1.390
     - 1.389
     - 1.386
   * - bottom-plate, track and lift drivers (V)
     - 1.407 / 1.411 / 1.416
     - 1.365 / 1.372 / 1.385
     - 1.365 / 1.379 / 1.385
     - 1.366 / 1.386 / 1.386
   * - sampling capacitor and its switches (V)
     - 1.395
     - 1.390
     - 1.389
     - 1.386
   * - gate drive and boost capacitor (V)
     - 1.355 / 1.342
     - 1.361 / 1.340
     - 1.353 / 1.339
     - 1.354 / 1.340
   * - held devices over 1.32 V
     - 68
     - 69
     - 69
     - 69
   * - longest stretch 10 mV over the limit (ps)
     - 151
     - 125
     - 126
     - 126
   * - en gate middle node over 1.33 V (ps)
     - 3,866
     - 3,866
     - 240
     - 231
   * - CPU (s)
     - 57
     - 62
     - 62
     - 41

The other rows, schematic, before / attempt 1 / attempt 2 / attempt 3:

.. list-table::
   :header-rows: 1

   * - bench, figure
     - tt
     - ss_cold
     - ff_hot
   * - sampler_ron, on-resistance (ohm)
     - 156.1 / 156.5 / 156.7 / 156.8
     - 238.8 / 239.3 / 239.5 / 239.8
     - 133.2 / 133.5 / 133.6 / 133.7
   * - sampler_ron, top parasitics (fF)
     - 5.73 / 5.73 / 5.73 / 5.73
     - 5.74 / 5.74 / 5.74 / 5.74
     - 5.89 / 5.89 / 5.89 / 5.89
   * - clockgen, bottom plate ahead of the top switch (ps)
     - 84.2 / 93.1 / 90.5 / 90.7
     - 131.5 / 147.0 / 143.1 / 143.5
     - 63.4 / 70.0 / 68.3 / 68.5
   * - clockgen, power (uW)
     - 123.1 / 128.8 / 130.7 / 129.8
     - 95.2 / 100.0 / 101.5 / 100.8
     - 162.6 / 169.9 / 172.1 / 170.7
   * - clockgen, enc_clk after the hold edge (ps)
     - 49.8 / 49.7 / 49.8 / 49.8
     - 74.6 / 74.4 / 74.6 / 74.6
     - 35.7 / 35.6 / 35.7 / 35.7
   * - clockgen, rel falling (ps)
     - 532.6 / 535.6 / 532.9 / 532.0
     - 837.3 / 842.9 / 838.9 / 837.2
     - 387.5 / 390.0 / 388.0 / 387.3
   * - clockgen, dis rising (ps)
     - 381.8 / 384.7 / 382.1 / 380.7
     - 594.9 / 600.5 / 596.5 / 594.2
     - 278.2 / 280.7 / 278.8 / 277.9
   * - clockgen, en rising (ps)
     - 281.4 / 284.2 / 281.4 / 279.6
     - 433.4 / 438.8 / 434.6 / 431.6
     - 207.2 / 209.6 / 207.6 / 206.3
   * - clockgen, trk rising after the track edge (ps)
     - 537.2 / 564.9 / 572.8 / 544.0
     - 832.4 / 878.4 / 891.3 / 846.4
     - 395.2 / 415.7 / 421.1 / 398.3
   * - sampler_boost, boost_vmax_v (V)
     - 1.264 / 1.260 / 1.258 / 1.260
     - 1.251 / 1.250 / 1.248 / 1.249
     - 1.342 / 1.340 / 1.339 / 1.340
   * - sampler_boost, boost_junction_max_v (V)
     - 1.270 / 1.271 / 1.271 / 1.272
     - 1.181 / 1.181 / 1.180 / 1.182
     - 1.344 / 1.345 / 1.344 / 1.347
   * - sampler_boost, boost_gate_max_v (V)
     - 1.814 / 1.810 / 1.810 / 1.810
     - 1.735 / 1.732 / 1.733 / 1.732
     - 1.880 / 1.876 / 1.876 / 1.876
   * - sampler_boost, boost_vgs_min_v (V)
     - 0.991 / 0.990 / 0.990 / 0.990
     - 0.914 / 0.913 / 0.913 / 0.913
     - 1.056 / 1.055 / 1.054 / 1.054
   * - sampler_boost, track_settle_error_mv
     - -0.24 / -0.24 / -0.43 / -0.25
     - -0.49 / -0.48 / -0.84 / -0.50
     - -0.05 / -0.06 / -0.20 / -0.08

Attempt 1 delayed en, dis and the fall of rel by 2.4 to 5.6 ps. Attempts 2 and 3 keep
enc_clk, the rise and fall of rel, dis and en within 1.8 ps of their former timing at every
corner. In attempt 3 the sampling instant comes 2.6 to 8.6 ps earlier, so the bottom plate
leads the top switch by 5 to 12 ps more, trk rises 3 to 14 ps later at the track edge
(against 26 to 59 ps in attempt 2), and clockgen takes 5% more power.

At tt and ss_cold the worst pair of attempt 3 reads 1.279 and 1.248 V (1.292 and 1.251 V
before, sampler_stress, schematic). At ff_hot the row still misses by 66 mV. Its worst pair is now the lift dummy on the input sampler,
whose gate is at vdd while the floating plate dips 60 mV below vss for a 0.8 V sample, and the
bottom-plate dummy sees 1.378 V at the same moment. We found no way to take that dip out
without putting the switch charge into the sample. The clock drivers follow within 1 mV, at
the track NAND (trk_d0's masked kick) and the lift gate (dis's own-driver kick). A CMOS
driver always moves its output past the rail through its input's gate-drain charge, so a
limit equal to the supply can only be met with every such kick below the solver's tolerance.
Even the bench's 50 ohm clock moves 1 mV past its rails from the gates it drives, and 3 to
4 mV with the MIMs of attempts 2 and 3.

boost_vmax_v follows trkb's 20 mV kick and trk's 19 mV dip at the track edge, and the boost
capacitor's bottom still dips 27 mV below vss at the start of track (boost_junction_max_v).

Wake-up and power-down (V6, V8)
-------------------------------

The bias wakes through a boost generator on each of vn, vp, vbn and vbc. Each is a whole
number of its static generator's units (18 for vn, 4 for vp, 16 for vbn and 64 for vbc),
makes the static level on a node of its own, and is tied to its line by a transmission gate
while the one-shot is high. The boost sources hang on pb_boost, a copy of pb with 15 units, so
pb carries only the static gates. pd empties the one-shot's capacitor at once, and the timer's
resistor has a driver of its own, so pdb carries no current. wake_boost runs the bias alone:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - largest boosted minus static level of vn, vp, vbn, vbc (mV)
     - 0.70 (vbc)
     - 0.63 (vbc)
     - 1.10 (vbc)
   * - boost after 40 ns / after 1 us of power-down (ns)
     - 100.3 / 100.3
     - 121.9 / 121.9
     - 82.9 / 82.9
   * - CPU (s)
     - 9.6
     - 9.8
     - 11.2

The wake run holds PD high for four cycles with the clock running, then alternates its input
each sample between a level near code 55 and one near code 5, read off each corner's ramp in
the clean-clone run of commit 50bb88a. That ramp reaches only code 48 at ss_cold, so the high
input there is 0.8 V. The settled codes are the medians of each input's codes in the last six
cycles, and they count only if no bias line moves by more than 1 mV over those cycles. Odd and
even cycles are compared apart, because the alternating input leaves a ripple of up to 2 mV
between them on vn, vp and vlift. Each line's settling is measured against the mean of those
cycles. The wake time runs from pd crossing vdd/2 at the channel's pin, which comes 2.1 ns after
the bench's source edge through its 1 kohm. A 40 ns power-down deck runs first, with every
block of the channel on its own supply source, and gives pd_current_ua from the magnitudes of
the vdd and pin currents over its last four cycles. Figures from ``signoff sim`` of the wake
bench, schematic netlist, one corner a run:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - inputs high / low (V)
     - 0.7714 / 0.4381
     - 0.8 / 0.4095
     - 0.673 / 0.4381
   * - settled codes high / low
     - 55 / 5
     - 49 / 5
     - 54 / 5
   * - wake_high_ns / wake_low_ns
     - 55.9 / 63.9
     - 104.1 / 64.0
     - 71.3 / 63.3
   * - wake_ns (cycles)
     - 63.9 (8)
     - 104.1 (14)
     - 71.3 (9)
   * - settling of vn / vp / vbn / vbc / vlift / v0 (ns)
     - 38 / 38 / 38 / 38 / 118 / 38
     - 62 / 22 / 78 / 54 / 102 / 38
     - 37 / 21 / 37 / 37 / 117 / 45
   * - largest movement over the last six cycles (mV)
     - 0.55 (vbc)
     - 0.71 (vbc)
     - 0.80 (vlift)
   * - pd_current_ua
     - 0.058
     - 0.037
     - 2.98
   * - wake deck: Newton iterations, CPU (s)
     - 68,575, 958.5
     - 62,046, 881.8
     - 65,089, 828.1
   * - power-down deck: Newton iterations, CPU (s)
     - 2,328, 45.3
     - 2,267, 37.6
     - 2,226, 33.0

vlift is the last line to settle at every corner, from below, since it starts from its
power-down level of about 75 mV. At ff_hot the power-down current splits as follows (uA):

.. list-table::
   :header-rows: 1

   * - bias
     - clockgen
     - vdl_array
     - comparators
     - discharges
     - samplers
     - iref pin
     - total
   * - 1.714
     - 0.566
     - 0.496
     - 0.096
     - 0.045
     - 0.026
     - -0.037
     - 2.98

The bias alone drew 0.57 uA in power-down at ff_hot before the boost generators and draws
1.45 uA now. The long pb_boost sink, off with 1.32 V across it, leaks 0.7 uA of that, and the
other boost devices about 0.2 uA. A switch in series with the sink cut that leakage, but its drop moved pb_boost
by 1 to 3.6 mV and the boosted vn at ss_cold by 6 to 20 mV, so the leakage stays.

``make wake-short`` wakes the channel the same way after 40 ns of power-down from the running
state (PD high from 18 to 58 ns). Each corner ran once by ``signoff sim`` of wake_short,
schematic netlist:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - settled codes high / low
     - 56 / 5
     - 49 / 5
     - 54 / 4
   * - wake_ns (cycles)
     - 63.9 (8)
     - 96.0 (13)
     - 71.5 (9)
   * - bias_settle_ns
     - 85.9
     - 102.0
     - 101.4
   * - Newton iterations, CPU (s)
     - 73,557, 922.0
     - 68,862, 924.7
     - 69,788, 912.9

The planted fault tests/faults/bias_timer_without_reset.patch leaves the boost off after the
40 ns pulse, so wake_boost prints no boost_short_ratio and its rows fail (tt, checked by hand).

Crossed corners
---------------

``make review-crossed`` runs each block's shortest bench through ``signoff sim`` at seven corners
that signoff/crossed.toml adds to the locked three: ss MOS with bcs passives at 1.08 V and
-20 C (ss_cold_bcs), ff MOS with bcs passives at 1.08 V and 105 C (ff_hot_low), ff MOS with wcs
passives at 1.32 V and 105 C (ff_hot_wcs), and sf and fs MOS with typical passives at 1.08 V and
-20 C and at 1.32 V and 105 C. Schematic, one run each, after the wake and sampler changes:

.. list-table::
   :header-rows: 1

   * - bench, figure
     - worst crossed corner
     - range over the seven
   * - bias_op, vp (V)
     - 0.086 at ss_cold_bcs
     - 0.086 to 0.561
   * - clockgen, bottom plate ahead of the top switch (ps)
     - 63.7 at ff_hot_wcs
     - 63.7 to 130.9
   * - clockgen, power (uW)
     - 163.5 at ff_hot_wcs
     - 94.8 to 163.5
   * - sampler_ron, on-resistance (ohm)
     - 280.8 at ss_cold_bcs
     - 124.1 to 280.8
   * - sampler_boost, boost_vmax_v (V)
     - 1.368 at sf_hot_high
     - 1.108 to 1.368
   * - vtc, converter deviation from best fit (ps)
     - 2.98 at ss_cold_bcs
     - 1.96 to 2.98
   * - vtc, span (ps)
     - 571 at ss_cold_bcs, 705 at ff_hot_wcs
     - 571 to 705
   * - vtc, code gain
     - 44.4 at ss_cold_bcs, 83.4 at ff_hot_wcs
     - 44.4 to 83.4
   * - vernier_stage, slow cell (ps)
     - 109.8 at ss_cold_bcs
     - 57.1 to 109.8
   * - vernier_stage, starved nodes short of the rail after a 320 ps release (mV)
     - 75.6 at ss_cold_bcs
     - 3.6 to 75.6

No block stopped working at a crossed corner, and every row of clockgen, sampler_ron and vtc
held. The three 1.32 V corners repeat ff_hot's boost overshoot (1.34 to 1.37 V), which the
sampler_stress row keeps open. With the passives crossed, the span follows the sampling
capacitor (571 ps at ss_cold_bcs against 683 ps at ss_cold) while the step moves by only 4%
(12.9 against 13.3 ps), because the step follows the MOS corner more than its own capacitor.
The code gain therefore spreads from 44.4 to 83.4, against 51.3 to 79.5 on the locked corners,
and the span stretch goal misses at ss_cold_bcs and ff_hot_wcs.
