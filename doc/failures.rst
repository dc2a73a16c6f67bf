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
