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
