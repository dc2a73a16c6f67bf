Design failures
===============

Each note gives what failed, the cause and the fix. Figures are from hand runs at tt unless a
corner is named.

Comparator too slow for the discharge slope
-------------------------------------------

The first skewed inverter (PMOS 0.5/0.5 um, NMOS 1/0.5 um) fired 600 ps after the held node
crossed its static trip point, by which time the node was 0.25 V lower. The weak long PMOS
could not pull the first output up against a 0.57 V/ns input. We moved to a short PMOS
(0.4/0.13 um) against a long NMOS (2.4/0.5 um) and skewed the first buffer low. The delay after
the static trip fell to 355 ps at tt, with the trip between 0.40 and 0.45 V over the MOS corners.

Discharge current arrived late and low
--------------------------------------

- Switching the cascode gate from the vbc line through a transmission gate dragged vbc down,
  and the current took 1.5 ns to arrive.
- Switching the sink at its source kicked vbn down by 33 mV through the sink's gate-source
  capacitance, and the current ran 18% low for the whole conversion.

The switch now sits between the sink and its cascode, where only gate-drain capacitance couples
to vbn, and vbn and vbc have 2 pF each of cap_cmim. The slope came back to 0.59 V/ns.

Held-node capacitance changed with the input
---------------------------------------------

With the switch below the cascode, the cascode's channel hung on the held node while it
tracked, and the top-plate capacitance fell from 249 to 214 fF between 0.3 and 0.8 V at ff_hot.
The converter bent by 5.6 ps at ff_hot. The switch now sits on the held node above the
cascode, where the tracking node sees a flat 210 to 212 fF.

Sink gate kicked at every start
-------------------------------

The 16/1 um sink's drain falls to vss while stopped. At every start its gate-drain charge
lifted vbn by 10 mV, and the line relaxed over the conversion, so the current fell during the
ramp and the transfer bowed by 4.2 ps at tt. The sink is now 8/0.5 um, the cascodes carry the
output resistance, and vbn and vbc have 4 pF each. The bow fell to 2.3 ps at tt.

Reference pin switch starved at ss_cold
---------------------------------------

A 2 um NMOS in series with the iref pin, with its source near 0.5 V, had only 0.55 V of gate
drive at ss_cold and passed 9 of the 20 uA. v0 came out at 0.22 V and the discharge current
at half its value. The pin now goes through a T switch of two transmission gates, 16 um each,
with the middle lifted to vdd in power-down so the pin leaks nothing.

Operating point in hold
-----------------------

Benches that started with the clock low began in hold, with the held nodes floating and each
discharge's stop loop closed through its comparator. The operating point failed at ss_cold
for vtc and at some input levels for the whole channel. Every bench now starts in track, and
the sign-off options add rshunt=1e12 for the nodes that float in a bench.

At ff_hot the whole channel's operating point still failed by gmin and source stepping, even
with nodesets from an operating point of the bias alone. The channel and wake segments now
find it with ngspice's transient operating point alone (optran 0 0 0 1n 200n 0), which
converged in 56 s.

Reference level v0 sagged under the reference sampler
------------------------------------------------------

The reference sampler recharges its 200 fF from v0 every cycle, about 10 uA on average. With a
follower biased at 20 uA and sized at the replica's density for that bias, v0 sat 34 mV low,
which moved the first code transition by 21 codes together with a held-node error. The
follower is now biased at 30 uA and sized at the replica's density for 40 uA, so that it
matches the replica when it also carries the load. v0 sits 15 mV low at tt.

Lift level above its replica
----------------------------

The vlift follower carried less current per width than its replica, and vlift came out 0.1 V
above the shifted trip level, with the held node at 0.8 V input 1.085 V. The shift resistor was
lengthened to 73 kohm, which puts the held reference 0.18 V above the trip point at tt.

Bias lines behind their decoupling
----------------------------------

The 4 pF on vbn and vbc were charged by 10 and 5 uA at wake-up, and vbc was still at 0.34 V
220 ns after PD fell at ff_hot. The one-shot now also switches in eight vbn replica stacks
and sixteen vbc replica diodes with their currents, and the internal PMOS rail runs at 20 uA
so that it settles under the boost fingers' gates.

Sampler bootstrap stress
------------------------

- The boost capacitor's bottom dipped 0.36 V below vss at the start of track, because the
  gate's charge came from the floating capacitor. The gate is now precharged from vdd
  through the pull-down cascode, and 20 fF to vss holds the capacitor's bottom.
- The pre-drive device saw 1.41 V when trk fell while the gate was still boosted. Its source
  moved to the cascode's middle node.
- The top plate went to -0.12 V when lift fell, from the lift switch's charge. A half-size
  lift dummy on liftb cancels it.
- trk coupled into the boost pass PMOS's gate and lifted it 44 mV above vdd. A 2 fF MIM from
  trkb takes the charge back.

What remains is the clock's own overshoot of 20 to 30 mV on trk and trkb, which puts 1.352 V
across the bootstrap devices at ff_hot (signoff/pending).

Starving devices out of saturation
----------------------------------

With minimum-length switches next to rail-side starving devices, the switches set the
current. The step then followed the second inverter's trip point at vdd - |Vtp| and moved
from 4.7 ps at ff_hot to 12.5 ps at ss_cold. The second inverter of each cell is now a plain
CMOS inverter, the starving NMOS carries 260 uA, and the delta MIM is 5.1 fF. The step is
10.5 ps at tt in the converter bench but still moves to 15.7 ps at ss_cold and 7.0 ps at
ff_hot, because the starving devices are still not saturated while the output swings.

Shared arbiter offset
---------------------

The sense amplifiers read the slow cell's two nodes where they cross near 0.26 V, below the
input pair's threshold. Every arbiter then carries about -81 ps of offset, and the flip point
moves by 7 ps with the previous decision. The stage bench clears the bit before each sweep,
and the arbiter input needs a PMOS pair or a mid-rail comparison.

Delay line without an operating point
-------------------------------------

The 66-stage line found no operating point by gmin or source stepping, even with nodesets on
every node at rest. With KLU and rshunt=1e12 in the options, the vdl bench converges.

Sign-off past its time limit
----------------------------

A clean-clone CI run took 101 minutes on 8 cores and ended with the channel command at tt
and the wake commands at tt and ff_hot timed out at 60 minutes. Three things added up:

- A channel cycle took 4,500 Newton iterations with gear at reltol 1e-3.
- signoff counts a command bench as one core, but each channel command ran four segments at
  once, so 15 ngspice runs shared the 8 cores. A channel Newton iteration then cost 49 ms of
  CPU against 31 ms with one run a core, because the runs share the caches.
- The vdl runs capped the step at 2 ps with reltol 1e-4 and took 8 to 20 minutes each.

The channel and wake now run with trap at reltol 3e-3 (2,400 iterations a cycle), every
segment and wake starts only while fewer ngspice runs than cores are going, ngspice gets
transparent huge pages, and vdl caps the step at 3 ps. The cost of a channel cycle is now
set by the Newton iterations of the delay line's edges, which looser tolerances did not
reduce further (see the review runs).

Transient operating point with trap
-----------------------------------

With trap, the ramp segments' transient operating point failed at ss_cold with "timestep
too small" in its 1 ns steps, at reltol 1e-3 as well as 3e-3, while gear at 1e-3 solved it.
Changing the method after the operating point is not possible in ngspice, since an option
set before a resume changes the tolerances but not the method. Steps of 0.1 ns solved the
operating point at tt, ss_cold and ff_hot with trap at 3e-3.

Delay line operating point at ss_cold
-------------------------------------

Five of the fifteen vdl runs, all at ss_cold, failed their operating point in a sign-off
run. The direct Newton iteration diverged to NaN, and gmin and source stepping stopped on a
singular matrix at an rppd internal node of the bias and at sense amplifier tails, also from
a clean start. Nodesets on the bias did not help. The vdl bench now goes straight to a
transient with the sources held, for 1 us, because vn was still 10 mV low after 200 ns.

Vernier cell with rail switches too slow
----------------------------------------

The revised cell, with the switches at the rails and the starving devices next to the
starved node on both sides, tracked over the corners but its fast cell took 100 ps at tt and
132 ps at ss_cold at the first sizes near the mismatch budget. Between edges each starving
device floats its source up to about its gate voltage less a threshold. Every edge must
first pull that tail back down (about 30 ps), while the other side's tail drains 50 to 65 uA
into the starved node, and the restoring inverter crossed only with its input near 0.2 V.
Only minimum starving devices came near 78 ps at ss_cold, and then the replicas ran out of
range and the pulse died within 20 cells. There is no fix yet, so the array keeps the
first-cut cells.

Arbiter too slow at ss_cold
---------------------------

The mutual-exclusion arbiter needs 427 ps at ss_cold to write a 5 ps decision at its first
widths, against 50 ps, because at 1.08 V and -20 C its cross-coupled pair balances near
threshold with a 110 ps regeneration time constant. Gating each precharge by the other input
removed the write's ratio fight and saved 10 to 18%. There is no fix for the rest.

Arbiter power
-------------

At its first widths the arbiter put 157 fC a conversion on a stage against 95 fC for the
first cut's sense amplifier and latch, and the tt ramp drew 1.78 mW against 1.6 mW. The
arbiter now has a quarter of those widths (110 fC a stage, 1.31 mW on the tt ramp), which
raises its offset sigma from 0.62 to 1.19 ps and its decision time at ss_cold to 543 ps.

Step moved with the order of the edges
--------------------------------------

Once the fast edge led at a stage, that stage stepped 5 ps in place of 12 ps. The input that
reaches the arbiter first swings its side's node through the input device's gate-drain
capacitance, and the first-cut cell's switch passes the changed edge shape on to the next
cell. The vdl bench now times a conversion past the last threshold, so every stage is timed
with the slow edge ahead, as in the conversions that set its threshold. The kickback itself
is not fixed.

Virtual rail sag bent the line
------------------------------

With the 170 um header, vddv fell from 1.18 to 1.105 V during a conversion at tt (hand runs of
the vdl deck, nominal devices, schematic). The fast edge crosses each early stage up to 600 ps
after the slow one and sees a lower rail, so the first eight stages stepped 8.6 ps against 12.5
ps in the middle. A 680 um header cut the sag to 25 mV and a 2040 um one, which still leaks
only about 0.1 uA at ff_hot, brought the ratio of the first eight steps to the last eight to
0.83 and 0.91 (vdl, tt, two seeds).

Arbiter search span too narrow at ss_cold
-----------------------------------------

The vdl search looks for each flip point within 8 ps of the mean step. At ss_cold the
quarter-width arbiters spread by 2.2 to 2.5 ps, so one of 64 arbiters in one seed fell
outside the span, and the bench failed for that sample as it must. The span has to grow with
the spread at that corner, which costs one more transient a doubling. It is not widened yet.

Vernier cells with switches at the rails were slow and left the mirror
------------------------------------------------------------------------

With the starving devices next to the output and the switches at the rails, fingered so that one
finger of each was the replica, the cells took 132 and 141 ps at tt and 164 and 178 ps at
ss_cold, and the step ran 8.9, 13.7 and 6.2 ps over tt, ss_cold and ff_hot (vernier_stage,
schematic). Ten fingers of each device put tens of femtofarads on the output. The tail between
switch and starving device rests near vn - Vt, so every edge first had to pull it down, which
cost 30 to 40 ps a cell. The starving devices now sit at the rails and the switches on the
output.

Return wave slower than the leading edge
----------------------------------------

In the return-wave form every cell needs an input-gated PMOS switch, and the restoring inverter
must drive it. With a vp side strong enough for the return to stay ahead of the next
conversion's leading edge, the fast cell took 77 to 87 ps at tt and 101 to 113 ps at ss_cold
(hand runs of two chains of eight cells, ideal replica currents, schematic), so the line could
not finish a conversion before capture at ss_cold. A weaker vp side made the return up to 60 ps
a cell slower than the leading edge, and the next conversion would catch the return wave inside
the line. The array now uses the release form, where the return needs no PMOS on the chain.

Release through the starving device's tail
-------------------------------------------

A cut device below the starving device did not release the output: with the input still high
the switch joined the output to the tail and the foot, whose capacitance took the pull-up's
charge, and the output rose 0.26 V in 230 ps. The cut now sits between the switch and the
starving device, so the switch only shares the output with a small node.

Release window eaten by a weak driver
-------------------------------------

With a release driver of fanout eight per stage, relb fell over 200 ps at ss_cold and never
went fully low within a 350 ps rel pulse, so the outputs stayed high and stage 1's arbiter had
not reset when the next edges arrived (vdl, ss_cold, nominal, schematic). The driver now tapers
by four to six per stage, and rel lasts from after the capture until just after the
discharges start, 300 to 630 ps over the corners (clockgen bench). In the arbiter search of the
vdl bench the measured edges came 150 ps after the release, before the taps had fallen at
ss_cold, so they now come 500 ps after it.

Floating outputs broke the channel's operating point
----------------------------------------------------

Between releases each starved output is held only by its capacitance. With the clock in track
at time zero nothing drives it, and the channel's transient operating point failed with
'timestep too small' and every node voltage NaN (channel, tt, schematic). Each output now has
an initial condition at vdd, and the first release after the first hold edge sets it properly.

Arbiter widths against power
----------------------------

A 3 um input NMOS gave arbiter offset sigma of 0.66 ps at tt and 0.98 ps at ss_cold, but drew
27 fC a conversion without its line and loaded each tap with 3 um of gate. With the cells at
the array's power budget, the array takes 1 um inputs, 15 fC a conversion at tt.

Starving device in triode through the whole ramp
------------------------------------------------

In the release form the step ran 10.6, 14.7 and 7.6 ps at tt, ss_cold and ff_hot
(vernier_stage, schematic), where the wcs and bcs capacitors and the supply should cancel to
about one step. Between edges the cut holds the starving device's drain at vss, so its channel
is fully formed with no drain voltage. When the switch closes, the starved node first has to
fill the nodes below the switch: at tt 2.5 of the 11 fC that it gives up before the trip goes
there, the starving device's drain reaches only 0.17 V against a Vdsat of 0.34 V, and the
device carries 110 uA on average against 160 uA. The step follows the MOS corner, not the mirror.
A wider starving device with a wider switch and cut, a stronger restoring inverter and the
starving device next to the output moved the corners by a few percent at most, or cost the
speed and the release (see the review runs), so the tracking rows stay pending.

Step spread from the switch and the restoring PMOS length
---------------------------------------------------------

The release-form stage read a step sigma of 1.56 ps at tt and 2.26 ps at ss_cold over 30 seeds
(vernier_stage, schematic) against a budget of 0.45 ps. The earlier estimate put the spread in the
starving device, but that device sits in triode under the switch and carries 0.1 ps of it. The
switch sets the current of the upper swing, so its threshold and current factor gave 1.0 and 2.0
ps, and the kit's 2 nm length draw on the minimum-length restoring PMOS gave 1.0 ps, a term that
the threshold and current-factor sums leave out. A 50% larger starving current, a switch of half as
much area again and a two-finger restoring PMOS brought the step sigma to 1.35 and 1.86 ps, at 4%
more charge a conversion (see the review runs). The step still misses its budget by three to four
times.

Boosted gate over its substrate junction
----------------------------------------

The sampler's gate cascode sat in the substrate with its drain on the boosted gate, so that
junction saw 1.89 V at ff_hot against the kit's 1.6 V device limits (sampler_stress). The
cascode now sits in an isolated p-well tied to its own source rail. Without body effect it
passed gate charge into that rail and the on-resistance at ss_cold rose from 246 to 263 ohm,
so the boost capacitor grew from 120 to 137 fF (239 ohm). A PMOS precharge of the same rail
from trkb gave 274 ohm and was dropped.

Floating node in the lift pull-up
---------------------------------

The middle node of the lift driver's series pull-up floated about 0.16 V above vdd through the
hold. The stack is reordered so the node follows lift_n down. That delayed lift, en, dis and the
fall of rel by up to 14 ps, so the pull-down grew from 3 to 3.3 um and the phases are back
within 1 ps of their former timing (clockgen bench).

Clock-node overshoot at ff_hot
------------------------------

Every full-swing node of the sampler's drivers left its rail by 10 to 95 mV at its edges, and
at ff_hot the supply equals the 1.32 V limit of sampler_stress. Four sources were found on the
sampler_stress waveforms:

- Masked clk edges. At the track edge clk rises while trk (or lift_n) still holds bot_n (or
  trk_d0) high, and the 6 um clk PMOS dumped its channel charge into a node held by a 3 um
  PMOS (+79 and +84 mV). Its middle node to the pd device took the other half (+57 and +60 mV).
- Each driver's own input edge before its output moves. hold dipped 70 mV as xgatena turned
  off with nothing else on the node, trk_n dipped 50 mV as trk_d1 fell, and lift_n rose 55 mV,
  first from xliftlpb turning off as hold rose and then from trk_n.
- Gates that a node drives. trk rose 35 mV from the bottom-plate gate switching at the hold
  edge, and liftl_mid, left at about 0.6 V through track, kicked trk_n down through xliftlna
  when hold discharged it.
- The sampler's capacitors. The plate dips while it floats (see below), and the boost
  capacitor's bottom dips 22 to 31 mV at the start of track.

In the bottom-plate and track NANDs the clk PMOS is now 4 and 5 um with a 12 um pd device,
which pulls up as hard with less clk charge, and the holding PMOS grew to 4.5 and 3.5 um. A
0.5 um NMOS on trk holds liftl_mid at vss in track, hold carries 10 fF, and 2 fF MIMs from a
node that moves against each kick at both edges take back most of the rest (clk onto trk_d1
and trk, hold onto trk_n, trk_pass onto lift_n, trk_n onto trkb). The worst clock-driver pair
fell from 1.415 to 1.386 V (sampler_stress, ff_hot), level with the plate's pair below. The
trk_n driver, xliftlpc and the trk_d0 pull-down grew a little to keep the timing.

Bottom plate below vss while it floats
--------------------------------------

Between bot opening and lift closing the plate floats, and the top switch's gate falls from
about vin + Vt to 0 through its overlap onto top. Top drops about 110 mV for a 0.8 V sample at
ff_hot and the plate follows it to about 60 mV below vss. The bottom-plate and lift dummies are on
at that moment, with their gates at vdd, so they see 1.38 to 1.39 V. The drop is the price of
bottom-plate sampling, because the plate must float while the top switch opens, and lift may
only close once the switch is off for every input. Closing lift earlier, a larger plate
capacitance or a larger top capacitance would each put the switch charge into the sample, so
none was tried.

Stack orders and MIMs that were dropped
---------------------------------------

- With the lift gate's NMOS stack reversed (trk_n device at vss), trk_n's dip fell from 50 to
  19 mV, but liftl_mid floated 134 mV below vss for 3.6 ns.
- With the clock gate's clk PMOS next to hold, hold rose 103 mV at the track edge.
- With the en gate's clk and lift_n PMOS swapped, enl_mid no longer floated, but en fell
  12 ps and dis 15 ps later at the track edge.
- A 2 fF MIM from en onto dis took dis's kick from 53 to 30 mV, and a larger dis driver with
  a smaller dis_n pull-up to 45 mV, but each delayed en or dis by 5 to 8 ps at ff_hot.
- A 2 fF MIM from clk onto bot took bot's kick from 44 to 37 mV, but it moves the plate at the
  clk edge, and the tracking error that sampler_boost reads there went from -0.24 to -0.43 mV
  at tt.

All of these were reverted.

Floating middle node of the en gate
-----------------------------------

enl_mid is cut off at both ends through track, because clk and lift_n are both high. As
lift_n rose, xenlpb's channel charge left it 0.10 V above vdd for 3.85 ns at ff_hot. A 0.5 um
PMOS from enl_top, gated by trk_d0, which is low exactly while clk and lift_n are both high,
now holds it at vdd. Because it draws from enl_top, it is off in power-down. en rises 68 mV
instead of 28 mV while the keeper and xenlpc overlap at the hold edge, and en keeps its
timing (clockgen).

Wake boost fingers off their static levels
------------------------------------------

Boost fingers with switches in their sources lost current to the switch drop, so the boosted
levels sat 45 to 200 mV from the static ones (vn 601 against 676 mV at tt, 658 against 872 mV
at ss_cold). Switching the sources at their gates instead kicked vn by +51 mV, vbc by +43 mV and
vp by -45 mV at the end of the boost, because a source stayed on for the nanosecond its gate
took to turn off. Each line now has a boost generator of whole static units that makes the
static level on a node of its own, tied to the line by a transmission gate while the one-shot
is high (wake_boost: within 1.1 mV at every corner). Matching switches in the static branches
moved every static level by 8 mV and were reverted. The 0.5 um gate on nref took about 50 ns
at ss_cold and the 4 um gate on vbn about 40 ns, so they grew, and the one-shot's 120 kohm
ended before vbn had settled at ss_cold, so it grew to 168 kohm.

Power-down current of the boost generators
------------------------------------------

The boost generators' pb copy leaks about 0.7 uA at ff_hot with 1.32 V across its long sink, and
the power-down current rose from 2.05 to 2.98 uA (wake, ff_hot). A series switch on that sink
cut the leakage but moved the boosted vn by 6 to 20 mV at ss_cold and was reverted. The row's
5 uA still holds.

Wake settled code from a rippling line
--------------------------------------

With the input alternating between two codes each sample, the bias lines ripple by up to 2 mV
at the two-cycle rate, and the first stillness check read that ripple as movement. Odd and
even cycles are now compared apart. Gating the vn replica's switch from pdb, which also drove
the one-shot's resistor, pulled pdb low during the boost and left vn 4.5 mV high in the tt
wake; the resistor now has a driver of its own.

Ramp segments that started away from their running bias
-------------------------------------------------------

From the operating point, v0 and vlift take about ten cycles to reach their levels under the
clock, so after the former two warm-up cycles a segment's first sample read stage 1's lag 2.4,
2.1 and 4.0 ps away from its neighbour's at tt, ss_cold and ff_hot. One warm-up of 10 cycles
still left ff_hot 0.77 ps away. The segments now warm up for 10, 9 and 12 cycles and the
overlap is a row. A fixed 0.1 LSB allowance alone failed on the lag's own scatter of about
0.3 ps from sample to sample, so three standard deviations of it are allowed on top. Reading
each conversion's lag from stage 64 failed at ss_cold, where the slow edge never reaches stage
64 at low codes, so the lag is divided by the ramp's fitted lag per code. The later segment
still reads higher at all nine shared samples, by up to 1.62 ps, which the held-level warm-up
leaves; a warm-up on the ramp's own preceding samples has not been tried.

Held margin read before vlift settled
-------------------------------------

vtc read the held margin at sample 7, before vlift had settled. Read with settling judged over
the whole run, vlift moved with the alternating input and never counted as settled. The margin
is now read at 0.4 V right after 0.8 V and the headroom at 0.8 V right after 0.4 V, with vlift
settled four cycles earlier (156 mV at tt against 177 mV before).

Arbiter search bracket wider than its tolerance
-----------------------------------------------

At ss_cold, seed 3 of the vdl bench gave no DNL, because the final bracket of arbiter 10 spanned
0.253 ps of tap difference against a tolerance of 0.25 ps. Each end of a final bracket holds the
opposite decision, and the winning input device kicks back onto its own tap before that tap
crosses vdd/2, so the tap difference jumps at the flip point however fine the bisection. The
tolerance is now 0.5 ps, the bound that the kickback row sets on the same input devices' kick
onto the next stage, and the flip point stays the middle of the bracket.

Steps that grew along the first and last stages
-----------------------------------------------

The first eight steps of the nominal line read 2.6% below the last eight at tt and 4.7% at
ff_hot. The array header (2040 um, about 4 ohm) let the conversion burst sag vddv by 3.6 mV,
and the slow and fast cells of a stage, which fire up to 1 ns apart, met different levels of
it at the start and the end of the burst. The header is now four times as wide, behind a pd
driver of its own, and the ratio reads 0.998 at tt and 0.999 at ff_hot.

Delay line bench released for the tt length at every corner
-----------------------------------------------------------

The vdl bench released the line for 0.4 ns at every corner, while clockgen's rel lasts 0.63 ns
at ss_cold. After 0.4 ns the slow cell's starved node at ss_cold sat 25 mV under vddv and the
fast cell's 17 mV over it, and the line-average step read 12.96 ps, against 15.1 ps after a
0.63 ns release with the measured conversion 1 ns later (nominal, hand runs with the faster
cell). The bench now releases for as long as rel lasts at each corner (0.40, 0.63 and 0.30 ns
at tt, ss_cold and ff_hot). After the full release the two nodes sit 62 and 85 mV above vddv,
from relb's rising edge through the release switches, so the rest level still depends on the release.

Arbiter offset against kickback, history and power
--------------------------------------------------

The 1.5 um arbiter read 0.93 and 1.45 ps of offset sigma at tt and ss_cold from its devices'
sensitivities, against 0.8 and 1.1 ps. The input and cross-coupled NMOS thresholds carry over
90% of its variance, so both pairs had to grow, and the first attempts each broke another
figure:

- A 3/0.13 um input pair put kickback at 0.69 ps against 0.5 ps, and the input device above
  the cross-coupled one put it at 2.79 ps.
- A 0.4 um reset PMOS, taken to save tap charge, returned the last winner's decision node late
  and the history at ss_cold read -0.70 ps against 0.5 ps.
- Inputs of 2/0.2 um with 3 um cross-coupled devices met both sigma budgets with about 10% to
  spare in the estimate, but added 10.2 fC a conversion, which takes the channel over 1.6 mW at
  tt.

Inputs of 1.75/0.2 um, a 3 um cross-coupled pair in two fingers and a 0.4 um hold PMOS read
0.61 ps at tt and 0.84 ps at ss_cold over seeds 1 to 30, for 7.9 fC more a conversion (76 uW over
the array at tt). Together with the faster delay cells that is more than the power row leaves,
so the array keeps the 1.5 um arbiter.
