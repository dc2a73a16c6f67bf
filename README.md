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
| DNL max / min, five seeds | within ±0.7 LSB | 0.50 / -0.61 | 0.65 / -0.66 | 0.49 / -0.64 | vdl |
| converter deviation from best fit | at most 4 ps | 2.57 | 3.37 | 2.21 | vtc |
| untrimmed span (stretch) | 608 to 672 ps | 636 | 682 | 589 | vtc |
| codes decreasing on the ramp | 0 | 0 | 0 | 0 | channel |
| ramp error max / RMS | 1.5 / 0.5 LSB | 0.62 / 0.31 | 0.53 / 0.29 | 0.65 / 0.31 | channel |
| analog supply power | 1.6 mW | 1.50 | | | channel |
| wake-up near code 55 | 200 ns | 122 | 130 | 122 | wake |
| power-down current, vdd and iref pin | 5 uA | | | 2.05 | wake |
| code of 0.2 V after 0.79 V | 0 | 0 | 0 | 0 | channel |
| line-average step, nominal | 9 to 11 ps | 10.79 | 13.34 | 7.42 | vdl |
| code gain (span over LSB), nominal | 50.1 to 67.8 | 58.9 | 51.3 | 79.5 | vdl |
| first eight against last eight steps | 0.99 to 1.01 | 0.966 | 0.966 | 0.944 | vdl |
| last decision after the hold edge, nominal | 7.5 ns | 6.25 | 8.24 | 4.75 | vdl |
| arbiter common offset / history / kickback | 2 / 0.5 / 0.5 ps | 0.70 / -0.04 / 0.33 | 0.48 / -0.14 / -0.18 | 0.69 / -0.05 / 0.30 | arbiter |
| arbiter offset sigma, 64 arbiters, five seeds | 0.8 / 1.1 / 1.1 ps | 0.89 to 1.01 | 1.43 to 1.56 | 0.62 to 0.72 | vdl |
| sampler on-resistance, 0.4 to 0.8 V | 300 ohm | 155 | 244 | 130 | sampler_ron |
| sampler top-node parasitics | 20 fF | 8.46 | 8.52 | 8.44 | sampler_ron |
| bottom plate ahead of top switch | at least 30 ps | 81 | 126 | 61 | clockgen |
| clockgen power | 200 uW | 120 | | | clockgen |
| encoder codes in d_cosim, mismatches | 0 | 0 | 0 | 0 | cosim_smoke |
| INL, SNDR, model agreement | | model not built | | | |
| encoder reset, unknown bits | 0 | 0 | | | encoder (Icarus) |
| encoder setup / hold slack, route | at least 0 ns, 0 | 1.32 / 0.29 ns, 0 | | | encoder_flow |

The DNL takes each stage's threshold from the edge arrivals of one conversion past full scale
and that stage's arbiter offset, which is found on the arbiter alone with the same mismatch
draw. The ss_cold ramp figures come from the channel waveforms of the clean-clone run, read
again after the capture-margin search was widened (below).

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
project imports. A clean clone of the present design ran `.ci/run` alone on an 8-core machine
with an empty HOME in 60.4 minutes (make test 3,617 s, 421 CPU-minutes). It ended SIGNOFF
FAIL, because the array's new rows were not yet in signoff/pending and the channel's search for
stage 64's decision stopped at the end of the period, so the ss_cold channel gave no figure.
With the pending list written from that run and the search widened, every binding row of that
run is met but INL, SNDR and the model rows, the ss_cold ramp as read again from the run's own
waveforms. A second clean clone, of commit 50bb88a with that list, ran `.ci/run` in 61.5 minutes
(make test 3,684 s) and ended SIGNOFF OPEN with exit 0. doc/review_runs.rst has the ledger of
the first run. The sign-off runs six jobs at once, and the channel, vdl and arbiter commands each run up
to two decks side by side.

The benches that no row uses yet (sampler_boost and vernier_stage) run at every corner by
`make unit-benches`, and `make wake-short` wakes the channel at every corner after 40 ns of
power-down from the running state. `make stage-mismatch` runs 30 mismatch samples of the stage and
of the arbiter at tt and ss_cold.

