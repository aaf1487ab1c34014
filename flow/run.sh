#!/usr/bin/env bash
# ============================================================================
# run.sh                Stock ORFS flow and routed timing of offset_cal
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
design=$root/flow/offset_cal/config.mk
cores=${NUM_CORES:-2}

export TMPDIR=/tmp
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

show_log() {
    tail -n 30 "$1" >&2
    fail "$2 failed, see $1"
}

# ----------------------------------------------------------------------------
# Tools and run folder
# ----------------------------------------------------------------------------

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the ORFS flow"
for tool in make yosys openroad python3; do
    command -v "$tool" >/dev/null || fail "$tool is not on the PATH"
done

mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing"
mkdir -p "$work/timing"

orfs() {
    make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$design" WORK_HOME="$work" \
        NUM_CORES="$cores" "$@"
}

orfs_file() {
    local value
    value=$(orfs -s "print-$1" | sed -n "s/^$1: //p")
    [[ -f $value ]] || fail "$1 names no file ($value)"
    echo "$value"
}

slow_lib=$(orfs_file SLOW_LIB_FILES)
fast_lib=$(orfs_file FAST_LIB_FILES)
rcx_rules=$(orfs_file RCX_RULES)

# ----------------------------------------------------------------------------
# Synthesis to detailed routing
# ----------------------------------------------------------------------------

orfs route > "$work/flow.log" 2>&1 || show_log "$work/flow.log" "the flow"

results=$work/results/sky130hd/offset_cal/base
reports=$work/reports/sky130hd/offset_cal/base
logs=$work/logs/sky130hd/offset_cal/base
[[ -f $results/5_route.odb ]] || fail "the flow left no 5_route.odb"

# ----------------------------------------------------------------------------
# Routed timing, one corner a session
# ----------------------------------------------------------------------------

for corner in slow fast; do
    if [[ $corner == slow ]]; then lib=$slow_lib; else lib=$fast_lib; fi
    ODB_FILE=$results/5_route.odb \
    SDC_FILE=$root/flow/offset_cal/constraint.sdc \
    LIB_FILE=$lib \
    RCX_RULES=$rcx_rules \
    SPEF_FILE=$work/timing/$corner.spef \
    REPORT_DIR=$work/timing \
    CORNER=$corner \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
        > "$work/timing/$corner.log" 2>&1 || show_log "$work/timing/$corner.log" "timing at $corner"
done

# ----------------------------------------------------------------------------
# Power-down current, typical and fast hot
# ----------------------------------------------------------------------------
# Both use the slow run's parasitics, since the extraction rules are the same.
# The kit has no ff Liberty at 1.98 V and 85 C, so 1.95 V and 100 C stand in.

lib_dir=$(dirname "$slow_lib")
for corner in typical fast_hot; do
    if [[ $corner == typical ]]; then
        lib=$lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
        supply=1.80
    else
        lib=$lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib
        supply=1.95
    fi
    [[ -f $lib ]] || fail "no Liberty file $lib"
    ODB_FILE=$results/5_route.odb \
    SDC_FILE=$root/flow/offset_cal/constraint.sdc \
    LIB_FILE=$lib \
    SPEF_FILE=$work/timing/slow.spef \
    SUPPLY_V=$supply \
    REPORT_FILE=$work/timing/$corner.power.rpt \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/power.tcl" \
        > "$work/timing/$corner.power.log" 2>&1 || show_log "$work/timing/$corner.power.log" "power at $corner"
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

python3 "$root/tools/flow_figures.py" \
    --timing "$work/timing" \
    --drc-report "$reports/5_route_drc.rpt" \
    --route-log "$logs/5_2_route.log"
