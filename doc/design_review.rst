Design review findings
======================

The plan was reviewed before any circuit was drawn, and every finding below came with a
failing case worked by hand. We keep each finding here with the fix that is now in the
circuit and the bench or run that covers it. Figures quoted are schematic figures from the
runs named in the last column. Where a run is not in CI it is a make target, and its last
result is recorded in doc/review_runs.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A plain complementary switch barely conducts at ss_cold and 1.08 V, and a long one puts
       40 fF and 8 to 70 ps of signal-dependent charge on the sensed top plate.
     - fatal
     - Bootstrapped minimum-length NMOS with a small PMOS (cells/sampler.spice).
     - sampler_ron (on-resistance and top-node parasitics, every corner), sampler_boost
       (terminal voltages over a cycle, every corner), vtc linearity row
   * - R2
     - The starving-gate lines carry 6 pF (vn) and 14 pF (vp) and cannot settle within the
       wake row from their off rails.
     - fatal
     - An RC one-shot from PD falling ties a boost generator to each of vn, vp, vbn and vbc
       for 83 to 122 ns, each a whole number of its static generator's units
       (cells/bias.spice).
     - wake bench: bias_settle (time to 1% or 3 mV of every bias output's running level) and
       the wake row, every corner
   * - R3
     - At ss_cold the held node at 0.4 V starts less than 100 mV above the trip point and the
       offset reaches 10 LSB.
     - serious
     - The reference edge comes from a second, identical path sampling v0, and the lift is set
       from a comparator replica.
     - vtc: held_margin_mv (held at 0.4 V minus the replica trip point) and
       first_transition_v, every corner
   * - R4
     - vlift carries the discharge current through the bottom plates and droops during the
       conversion.
     - serious
     - vlift is a follower with 20 pF, shared by both bottom plates. Each discharge stops
       itself after its comparator fires, which cuts the charge drawn from vlift.
     - vtc: history_ps with the input alternating between 0.4 and 0.8 V, every corner
   * - R5
     - A minimum MIM on both nodes of the slow cell needs 260 uA per inverter, a last decision
       at 7.6 ns and 0.9 mW.
     - serious
     - One minimum cap_cmim on one node of each slow cell, starving devices sized for
       ss_cold.
     - vernier_stage (both delays, step, saturation, charge per conversion), vdl
       (last_decision_ns), channel (capture margin and power)
   * - R6
     - The step scales with vdd while the span does not, so a ramp at ss_cold spans more
       than 64 codes.
     - serious
     - Ramp figures are fitted over codes 1 to 62, and the datasheet states the clipping.
     - vtc code_gain and vdl step at every corner, channel ramp at every corner
   * - R7
     - With 0.7 ps of mismatch per stage and per arbiter, endpoint INL fails 1 LSB in 8% of
       arrays at tt.
     - serious
     - Stage delay sigma under 0.4 ps and arbiter offset sigma under 0.5 ps, and the
       converter residual table goes into the model.
     - vernier_stage mismatch run, vdl with five seeds at every corner. The model INL runs
       follow with the model.
   * - R8
     - At ff_hot the 264 starved inverters leak 6 to 13 uA in power-down.
     - serious
     - Short-channel PMOS header with a decoupled virtual rail on the array.
     - vernier_stage leakage at ff_hot, wake bench pd_current_ua with the pin current
   * - R9
     - Clamping the iref pin lets the bench's 20 uA flow on in power-down.
     - serious
     - A T switch of two transmission gates opens the pin, its middle is lifted to vdd, and
       the mirror gate is clamped inside.
     - wake bench: pd_iref_ua and pd_current_ua at ff_hot, and the wake after the pin
       reconnects
   * - R10
     - Settling the bias lines quickly from static current alone takes the bias to 0.45 mW.
     - serious
     - The wake boost separates wake speed from static current.
     - channel power_mw at tt, wake row at every corner
   * - R11
     - A 70-cycle whole-channel run takes 11 to 53 minutes.
     - serious
     - The two-cycle run was timed first, and the ramp runs in segments.
     - doc/review_runs.rst (timing), the wall time of a CI run
   * - R12
     - Two registers on one clock put sample n's code after edge n+2.
     - serious
     - The latency is LATENCY in rtl/coptiq_encoder.sv, and every bench reads it there.
     - cosim_smoke (codes against the stated latency), channel bench alignment

A second reading of the plan raised four more cases. We ran the shortest simulation that
shows each, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The SNDR row is fed with static converter errors, so a bootstrap that is weak at
       ss_cold, or history on vlift, would only show near Nyquist.
     - serious
     - The converter paths are to run a near-Nyquist sine through 50 ohm at every corner and
       hand each sample's error, with its dependence on the previous sample, to the model.
       This comes with the model and is listed in signoff/pending. The history part is
       measured now.
     - vtc history_ps (input alternating 0.4/0.8 V, every corner), sampler_boost
       held_history_mv
   * - S2
     - A wake run at mid-scale hides a step error that grows with the code, and the ends of
       the range can clip.
     - serious
     - The wake run alternates each sample between inputs near codes 55 and 5, set from each
       corner's own ramp, and the wake row takes the later of the two. The ramp reaches only
       code 48 at ss_cold, so the high input there is 0.8 V.
     - wake (every corner)
   * - S3
     - With slow MOS against low rppd, the held node at 0.8 V could start above the supply,
       and sign-off never crosses the corners.
     - serious
     - The margin is checked rather than assumed. Both held-node limits are printed at every
       corner, and a make target crosses the resistor corners against the MOS corners.
     - vtc held_margin_mv and held_headroom_mv, ``make review-crossed``
   * - S4
     - The encoder flow has no arrival window for therm, so a late enc_clk after the clock
       tree could capture the next conversion's first bits.
     - serious
     - The flow's SDC takes the earliest and latest therm changes about enc_clk as input
       delays with a propagated clock. They are still provisional figures, not yet taken
       from the transistor channel, which is listed in signoff/pending.
     - encoder_flow setup and hold slack, channel capture_setup_ns and capture_hold_ns

A review of the first transistor cut and of the revised Vernier plan found the faults
below. Those not in this table stay in signoff/pending with the parts they need.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V11
     - A clean-clone CI run took 101 minutes on 8 cores and ended SIGNOFF FAIL, with the
       channel command at tt and the wakes at tt and ff_hot timed out, and five vdl samples
       at ss_cold without an operating point.
     - fatal
     - Solver settings chosen per bench by comparing figures at two settings, trap at
       reltol 3e-3 for the whole channel, runs started only on a free core, a held-source
       transient for every vdl operating point, and the sampler fault aimed at a short bench.
     - the ledger and settings comparisons in doc/review_runs.rst, the wall time of a
       clean-clone CI run
   * - W2
     - The ramp and two wakes a corner cost 750 to 940 CPU-minutes at 80 to 100 s a channel
       cycle, against 480 on 8 cores in an hour.
     - fatal for CI
     - A channel cycle now costs about 2,400 Newton iterations, half the former count. Each
       segment and wake is in the ledger with its cycles and CPU. Both wake inputs share one
       run, the input alternating each sample.
     - the ledger in doc/review_runs.rst
   * - V3
     - The sense amplifier compared slow_out with slow_mid below its input pair's threshold,
       with an unreset tail, so every arbiter carried -81 ps of offset and 7 ps of history.
     - fatal
     - A cross-coupled NAND2 latch on slow_out and fast_out, with its output inverter's load
       balanced on the other side, which keeps its decision while both taps are high and
       resets when both are low. Common offset 0.48 to 0.70 ps, history -0.14 to -0.04 ps and
       kickback -0.18 to 0.33 ps over the corners; decision 139 / 244 / 88 ps at tt / ss_cold
       / ff_hot for a 5 ps difference.
     - arbiter bench (own rows, every corner), vdl arbiter_offset_mean_ps
   * - V5
     - The DNL left the arbiter offsets out, vdl stopped before the ss_cold slow edge arrived,
       and the stage bench's offset grid clipped at the other corners.
     - serious
     - vdl finds each arbiter's flip point on the arbiter alone with its own draw replayed,
       by a search that fails unless it brackets every flip point, runs the line until
       stage 64 has decided, and times a conversion past the last threshold. Its nominal run
       gives the code gain from the line's LSB against both converter paths' span, and the
       arbiter bench searches one arbiter's flip point after a 0 and after a 1.
     - vdl dnl_max_lsb, dnl_min_lsb, code_gain and last_decision_ns at every corner, arbiter
       bench

The review of the held-pulse plan, and the faults of the first cut that this plan answers, are
covered as follows. Figures are schematic, from the runs named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The switch, not the mirror, set the step, and the code gain moved from 54 to 39 over
       the line at tt and ss_cold.
     - fatal
     - Starving device at the rail, switch on the output, cut between them, and the return
       made by a release. The code gain reads 58.9 / 51.3 / 79.5 at tt / ss_cold / ff_hot,
       still not tracked: the starved node first shares its charge with the tail and the
       starving device's drain, which then stays in triode down to the trip point. Five
       further cells moved the corner ratios by a few percent at most or lost the speed and
       the release (review runs). Open in signoff/pending.
     - vdl code_gain and code_gain_supply_corrected (own rows), vernier_stage current error
   * - V2
     - The last decision came after capture at ss_cold.
     - fatal
     - The release form needs no PMOS on the chain, so each cell drives only the next switch
       and the arbiter. The slow cell takes 78 / 112 / 56 ps in the stage bench and the last
       decision of a conversion past full scale comes 6.25 / 8.24 / 4.75 ns after the hold edge
       in the vdl bench. In the whole channel at ss_cold stage 64 decides 16 ps before enc_clk,
       and the ss_cold ramp converts; the 7.5 ns row stays open.
     - vdl last_decision (own row), channel capture_setup_ns
   * - V4
     - Step and arbiter mismatch were three times their budgets.
     - serious
     - Starving devices of four 0.7 um fingers at the rail, arbiter inputs of 1.5 um. Step
       and arbiter sigma stay over their budgets; see vdl_mismatch in signoff/pending.
     - ``make stage-mismatch``, vdl arbiter_offset_sigma_ps and the DNL rows at five seeds
   * - V6
     - The one-shot's capacitor emptied only through 120 kohm, so after a 40 ns PD pulse the
       boost never fired, and the boosted levels sat 45 to 200 mV from the static ones.
     - serious
     - pd empties the capacitor at once. Each boost generator copies its static generator's
       units and reaches its line through a transmission gate, so boosted and static levels
       agree within 1.1 mV, and the release moves vbc by 2.4 to 3.6 mV, inside its 1% band.
       The settled codes come from the run's last six cycles once no bias line moves by more than 1 mV over them.
     - wake_boost boost_levels and boost_after_short_pd (own rows, with a planted fault),
       wake bias_settle (own row), ``make wake-short``
   * - V8
     - The power-down current was read only after a wake time, and the pin current could
       cancel the vdd current.
     - serious
     - A power-down deck of its own puts every block on its own supply source and counts
       the magnitudes of the vdd and pin currents. It runs before the wake, so its figures
       stand when the wake fails.
     - wake pd_current_ua with pd_BLOCK_ua at every corner
   * - V7
     - vlift drifted for about ten cycles after the operating point while the ramp segments
       warmed up for two, and vtc read the held margin before vlift settled.
     - serious
     - The segments warm up for 10, 9 and 12 cycles at tt, ss_cold and ff_hot, chosen from a
       32-cycle run at one ramp level, and the overlapping samples are a row. vtc reads the
       held margin after 0.8 V and the headroom after 0.4 V, with vlift settled four cycles
       earlier. vlift itself still takes about 100 ns to reach its running level.
     - channel segment_overlap (own row, every corner), vtc vlift_settle_ns, wake
       bias_settle
   * - V9
     - ramp_fit dropped every 0 and 63, and post.vtc and the worst of several wakes had no
       tests in both orders.
     - serious
     - ramp_fit drops only the leading zeros and the trailing 63s. Known-answer tests cover
       post.vtc from written waveforms, a mid-ramp sparkle, and the later of the two wake
       inputs in either order.
     - tests/test_measure.py, tests/test_vtc.py, tests/test_wake.py
   * - V10
     - The bootstrap devices saw 1.35 V and the bottom-plate switches about 1.4 V at ff_hot,
       and the unit benches drove vlift from an ideal source.
     - serious
     - The gate cascode sits in an isolated p-well, the lift pull-up no longer floats, and
       the unit benches take vlift from the bias. The worst terminal pair reads 1.29, 1.25
       and 1.42 V at tt, ss_cold and ff_hot, the excess at ff_hot from the clock nodes'
       overshoot at their edges. Open in signoff/pending.
     - sampler_stress (own row, ff_hot)
   * - V12
     - vp was generated and boosted but unused.
     - serious
     - vp starves each stage's release pull-up, and its replica is one finger of it.
     - vernier_stage release_rest_mv, vdl at every corner
   * - W1
     - A switch between a rail-side starving device and the output needs a gate edge faster
       than the starved ramp.
     - fatal
     - Every switch gate is a restoring inverter's output. The switch sits on the output
       with the starving device at the rail, as the plan allows, and the current error at
       the trip point is printed.
     - vernier_stage fast_current_error_pct and starve margin
   * - W3
     - The pulse collapsed along the line, or the next leading edge caught the trailing edge.
     - fatal where it occurs
     - There is no trailing edge in the line: each edge is held until rel, and rel returns
       every cell at once.
     - vdl (both conversions, every corner), channel under_range_after_full
   * - W4
     - The restoring inverter's threshold spread was left out of the step sigma.
     - serious
     - The stage mismatch run draws every device of the stage.
     - ``make stage-mismatch``
   * - W5
     - The code gain window left little for the supply term.
     - serious, partly taken
     - The vdl bench prints vddv - Vm and the supply-corrected code gain.
     - vdl supply_term_v and code_gain_supply_corrected
   * - X1
     - Without a hold latch every line that reads 1 toggles each conversion.
     - fatal as budgeted
     - No hold latch. Nine more devices a stage would take the array to about 2,100 MOS,
       while the lines that read 1 cost about 0.1 mW, which the channel's 1.6 mW leaves room
       for. The release form puts no pulse on the 0 lines after capture (arbiter bench:
       1.3 mV at tt).
     - channel power_mw at tt, arbiter late_release_glitch_v
   * - X2
     - No arbiter size met 0.8 ps at ss_cold, and the INL sum missed the converter bow.
     - serious
     - Arbiter sigma budgets of 0.8 / 1.1 ps, recorded with the charge of each sizing. The
       array's 1.5 um arbiter reads 1.27 to 1.59 ps at ss_cold over the 64 arbiters of each of
       five seeds, over the budget. A 1.75/0.2 um input pair with a 3 um cross-coupled pair reads
       0.61 / 0.84 ps over 30 seeds, but its 76 uW does not fit the power row next to the
       faster delay cells, so it stays out of the array.
     - arbiter runs in doc/review_runs.rst, vdl samples
   * - X3
     - In the return-wave form an input below range right after a high code repeated it.
     - serious
     - The release form returns every cell at once, and rel holds the comparators clear
       until the discharges start, so an input below range sets its comparator only after
       the whole line is at rest.
     - channel under_range_after_full (own row, every corner), clockgen rel timing
   * - X4
     - A 1,600-device array gives a 62 to 70 minute sign-off.
     - serious
     - The array has 1,515 MOS: 23 a stage, a 9-device last stage, a 6-device release
       driver, the header and its 4-device pd driver, 15 over the budget of 1,500.
     - the ledger in doc/review_runs.rst and the clean-clone wall time
   * - X5
     - Per-stage and gradient limits judged on seeded arrays fail most sign-offs.
     - serious
     - The step profile and code gain rows are judged on the nominal array.
     - vdl line_step, stage_step_spread, step_profile, code_gain (nominal, every corner)

