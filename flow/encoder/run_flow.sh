#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
here=$root/flow/encoder
mkdir -p "${1:?output folder}"
out=$(cd "$1" && pwd)
work=$out/orfs
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/coptiq_encoder/base
reports=$work/reports/ihp-sg13g2/coptiq_encoder/base
logs=$work/logs/ihp-sg13g2/coptiq_encoder/base

fail() {
    echo "encoder flow: $*" >&2
    exit 1
}

# The stock flow runs sub-makes of its own. Flags from a calling make (-n, -j,
# variables) must not reach them.
unset MAKEFLAGS MAKELEVEL MFLAGS
export TMPDIR=/tmp
export NUM_CORES=${ENCODER_CORES:-2}

# PLACE AND ROUTE
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" finish) \
    > "$out/flow.log" 2>&1; then
    fail "the flow stopped, see $out/flow.log and $logs"
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [[ -s $results/$file ]] || fail "the flow left no $file"
done

# ROUTE VIOLATIONS
# The report lists what the last router pass left. Its count must agree with
# the router's own log, or one of the two was not read correctly.
[[ -f $reports/5_route_drc.rpt ]] || fail "no detailed-route report"
violations=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
logged=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ $logged =~ ^[0-9]+$ ]] || fail "no violation count in 5_2_route.log"
[[ $violations == "$logged" ]] || fail "route report has $violations violations, the log $logged"

# TIMING
# One openroad session for each corner. The extraction rules are nominal, so
# capacitance is taken 12% high at slow and 12% low at fast (the spread of the
# kit's other rule sets).
declare -A library=(
    [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
declare -A capacitance=([slow]=1.12 [fast]=0.88)
rm -rf "$out/timing"
mkdir -p "$out/timing"
for corner in slow fast; do
    log=$out/timing/$corner.log
    ENCODER_CORNER=$corner ENCODER_LIB=${library[$corner]} ENCODER_CAP_SCALE=${capacitance[$corner]} \
    ENCODER_ODB=$results/6_final.odb ENCODER_SPEF=$results/6_final.spef \
    ENCODER_SDC=$here/coptiq_encoder.sdc ENCODER_OUT=$out/timing \
        openroad -exit -no_init -threads "$NUM_CORES" "$here/timing.tcl" > "$log" 2>&1 \
        || fail "timing at $corner failed, see $log"
    for check in setup hold; do
        value=$(sed -n "s/^slack $corner $check \([-0-9.]*\)$/\1/p" "$log")
        [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no $check slack in $log"
        printf '%s %s %s\n' "$corner" "$check" "$value" >> "$out/timing/slack.txt.part"
    done
done
mv "$out/timing/slack.txt.part" "$out/timing/slack.txt"

# FIGURES
worst() {
    awk -v check="$1" '$2 == check { if (found == "" || $3 < worst) worst = $3; found = 1 }
        END { if (found == "") exit 1; printf "%.4f\n", worst }' "$out/timing/slack.txt"
}
setup=$(worst setup) || fail "no setup slack"
hold=$(worst hold) || fail "no hold slack"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
