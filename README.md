# Coptiq

Coptiq is a 6-bit, 125 MS/s time-based ADC channel for the receive slice of an ADC-based
optical-link SerDes, built as a hard macro with power-down on IHP SG13G2 (sg13_lv MOS, cap_cmim
and rppd at 1.2 V). The input is sampled on a 200 fF capacitor whose bottom plate is then
lifted, a constant current discharges the held node into a skewed-inverter comparator, and the
comparator's edge is timed against the edge of an identical reference path by a 64-stage
Vernier delay line whose arbiters compare like nodes of its two chains. A SystemVerilog encoder
turns the thermometer into a binary code. It runs inside the ngspice transient through d_cosim
and Verilator.

Each comparator latches its edge and holds it until rel, which clockgen raises once the encoder
has captured the thermometer at the next hold edge. Each chain therefore carries one long pulse
a conversion, and every arbiter, a NAND latch, keeps its decision while both of its inputs are
high. The conversion edge of every cell is starved by vn. During rel each cell's pull-down is
cut and a pull-up starved by vp returns it, so the whole line is back at rest before the next
reference edge.

```
 vin ─50Ω─► sampler ─top─► discharge ─► comparator ─edge_conv─► fast chain ┐
 v0 ──────► sampler ─top─► discharge ─► comparator ─edge_ref──► slow chain ┴ vdl_array ─therm[64:1]─► encoder ─► code[5:0]
               ▲ vlift (both bottom plates)   ▲ vbn, vbc     ▲ rel            ▲ vn, vp, rel
 clk ─► clockgen (trk, bot, lift, dis, en, enc_clk, rel)
 iref, pd ─► bias (one mirror) ─► vn vp vbn vbc vlift v0
```

## Results

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| DNL max / min, five seeds | within ±0.7 LSB | 0.40 / -0.53 | 0.46 / -0.58 | 0.47 / -0.57 | vdl |
| converter deviation from best fit | at most 4 ps | 2.62 | 3.46 | 2.37 | vtc |
| untrimmed span (stretch) | 608 to 672 ps | 635 | 682 | 591 | vtc |
| codes decreasing on the ramp | 0 | 0 | 0 | 0 | channel |
| ramp error max / RMS | 1.5 / 0.5 LSB | 0.84 / 0.20 | 0.54 / 0.29 | 0.79 / 0.32 | channel |
| analog supply power | 1.6 mW | 1.576 | | | channel |
| wake-up ns (cycles), input alternating near codes 55 and 5; every code within 1 LSB from 14 cycles (112 ns) after PD falls | 200 ns | 58 (8) | 106 (14) | 66 (9) | wake |
| power-down current, vdd and iref pin | 5 uA | | | 3.86 | wake |
| code of 0.2 V after 0.79 V | 0 | 0 | 0 | 0 | channel |
| segment overlap less its allowance | at most 0 LSB | -0.06 | -0.09 | -0.25 | channel |
| line-average step, nominal | 9 to 11 ps | 10.24 | 15.19 | 6.94 | vdl |
| largest stage deviation, nominal | 5% | 1.0% | 0.9% | 1.0% | vdl |
| first eight against last eight steps | 0.99 to 1.01 | 0.990 | 0.994 | 0.990 | vdl |
| code gain (span over LSB), nominal | 52.9 to 71.6 | 62.2 | 45.0 | 85.5 | vdl |
| code gain with vddv - Vm divided out | 59.1 to 65.3 | 62.2 | 44.4 | 85.8 | vdl |
| last decision after the hold edge, nominal | 7.5 ns | 5.65 | 7.76 | 4.32 | vdl |
| arbiter common offset / history / kickback | 2 / 0.5 / 0.5 ps | 0.55 / -0.03 / -0.16 | 0.33 / -0.17 / -0.36 | 0.59 / 0.00 / 0.21 | arbiter |
| arbiter offset sigma, 64 arbiters, five seeds | 0.8 / 1.1 / 1.1 ps | 0.78 to 0.98 | 1.27 to 1.59 | 0.55 to 0.66 | vdl |
| sampler on-resistance, 0.4 to 0.8 V | 300 ohm | 157 | 240 | 134 | sampler_ron |
| sampler top-node parasitics | 20 fF | 5.73 | 5.74 | 5.89 | sampler_ron |
| sampler and clock-driver stress | 1.32 V | | | 1.386 | sampler_stress |
| bottom plate ahead of top switch | at least 30 ps | 91 | 144 | 68 | clockgen |
| clockgen power | 200 uW | 130 | | | clockgen |
| bias wake boost against static levels | 5 mV | 0.70 | 0.63 | 1.10 | wake_boost |
| bias lines settled after PD falls | 200 ns | 104 | 104 | 120 | wake |
| encoder codes in d_cosim, mismatches | 0 | 0 | 0 | 0 | cosim_smoke |
| INL after endpoint correction, array thresholds alone (model not built), five seeds | 1.0 LSB | not met: 1.29 | not met: 1.25 | not met: 1.61 | vdl |
| SNDR, model agreement | | model not built | | | |
| encoder reset, unknown bits | 0 | 0 | | | encoder (Icarus) |
| encoder setup / hold slack, route | at least 0 ns, 0 | 1.32 / 0.29 ns, 0 | | | encoder_flow |

The DNL takes each stage's threshold from the edge arrivals of one conversion past full scale
and that stage's arbiter offset, which is found on the arbiter alone with the same mismatch
draw. The line, code gain and last-decision rows are judged on the nominal array. The
converter span grows by 7% from tt to ss_cold while the line's step grows by 48%, so the code
gain does not track, and those rows are listed in signoff/pending with the sampler stress.

Every figure is from the schematic (no block is drawn yet), from the clean-clone CI run
described under Running. The corners are tt (1.20 V, 25 C), ss_cold
(ss, 1.08 V, -20 C, resistors and capacitors worst) and ff_hot (ff, 1.32 V, 105 C, best).
Rows that are not met yet are listed in signoff/pending with their figures.

## Ports

| port | direction | description |
|---|---|---|
| vin | in | 0.4 to 0.8 V, from a 50 Ω source |
| clk | in | 125 MHz, high is track, the falling edge samples |
| iref | in | 20 µA reference current, opened while pd is high |
| pd | in | power-down, active high |
| code[5:0] | out | binary code, registered on enc_clk |
| vdd, vss | supply | 1.2 V analog supply |
| vddd | supply | encoder supply |

The code of the sample held at a falling clk edge appears on code[5:0] at the second rising
edge of enc_clk after it, which comes 8.05 ns + 8 ns after that falling edge. The register
count is `LATENCY` in rtl/coptiq_encoder.sv, which every bench and the measurement code read.

## Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, cells/channel.spice holds only instances |
| rtl/ | the encoder and its cosim wrapper |
| benches/ | ngspice decks and the cosim bridges |
| coptiq/ | measurement code (fits, DNL, wake time) and the segmented channel runs |
| flow/encoder/ | the encoder's place-and-route with the kit's OpenROAD flow |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, the encoder's Icarus reset test, test inputs in tests/cases/ |
| doc/ | the datasheet, design review findings, review runs and design failures |

## Tools

The project needs ngspice 45 with OSDI, Verilator (through ngspice's vlnggen), Icarus
Verilog, OpenROAD-flow-scripts with the ihp-sg13g2 platform, Python 3 with NumPy and pytest,
and the IHP SG13G2 PDK under $PDK_ROOT. It also needs `signoff`, the sign-off command that
runs the benches at the locked corners and holds each figure to the specification. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on signoff/pending.

## Running

The whole channel at tt on the 64-sample ramp, printing the codes and the figures:

    make channel

The tests, the pytest suite and then `signoff run -j 6 signoff/coptiq.toml`, whole:

    make test

Both targets build the encoder's cosim library first and install the Python packages the
project imports. A clean clone of commit 8903a30 ran `.ci/run` alone on an 8-core machine with
an empty HOME in 59.4 minutes (make test 3,558 s, 402 CPU-minutes). It ended SIGNOFF FAIL for one
item: step_profile, then met at every corner, was still on signoff/pending. A clean clone of the
next commit, 46b3012, which takes that row off the list, ran the same way in 45.4 minutes (make
test 2,723 s, 325 CPU-minutes) with the same figures and ended SIGNOFF OPEN with exit 0: 28 of 37
spec items passed, the rest are on the pending list, and the three faults were caught.
doc/review_runs.rst has the ledger of the first run. The sign-off runs six jobs at once; the vdl
and arbiter commands each run up to two decks side by side, and the channel command all five of
its decks.

The benches that no row uses yet (sampler_boost and vernier_stage) run at every corner by
`make unit-benches`, and `make wake-short` wakes the channel at every corner after 40 ns of
power-down from the running state. `make stage-mismatch` runs 30 mismatch samples of the stage and
of the arbiter at tt and ss_cold.

`make review-crossed` runs the bias, clockgen, sampler_ron, sampler_boost, vtc and vernier_stage
benches at seven crossed corners (signoff/crossed.toml).
