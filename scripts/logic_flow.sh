#!/usr/bin/env bash
set -euo pipefail
shopt -s inherit_errexit

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/johnson_counter/base
reports=$work/reports/ihp-sg13g2/johnson_counter/base

fail() {
  echo "logic_flow: $*" >&2
  exit 1
}

# TOOLS
: "${FLOW_HOME:?}" "${PDK_ROOT:?}"
openroad=$(command -v openroad) || fail "openroad is not on the path"
yosys=$(command -v yosys) || fail "yosys is not on the path"

# Yosys' abc hangs where TERM is unset or dumb, or where TMPDIR is long.
export TMPDIR=/tmp
[[ ${TERM:-dumb} != dumb ]] || export TERM=xterm

flow() {
  make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=1 OPENROAD_EXE="$openroad" YOSYS_EXE="$yosys" "$@"
}

flow_variable() {
  local value
  value=$(flow -s "print-$1" | sed -n "s/^$1: //p")
  [[ -n $value ]] || fail "the flow does not set $1"
  echo "$value"
}

# SYNTHESIS TO ROUTING
rm -rf "$work"
mkdir -p "$work"
if ! flow route > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi

# ROUTER VIOLATIONS
drc=$reports/5_route_drc.rpt
[[ -f $drc && -r $drc ]] || fail "no detailed routing report $drc"
violations=$(awk '/^violation type:/ { count++ } END { print count + 0 }' "$drc")
if [[ -s $drc && $violations -eq 0 ]]; then
  fail "no violation could be read from $drc"
fi
echo "route_violations = $violations"

# STATIC TIMING
# Each corner's Liberty is loaded alone, with the parasitics of the flow's RCX rules
# and the derates of the repository's SDC.
rules=$(flow_variable RCX_RULES)
for corner in slow fast; do
  liberty=$(flow_variable "${corner^^}_LIB_FILES")
  log=$work/sta_$corner.log
  LIBERTY=$liberty ROUTED_ODB=$results/5_route.odb SDC=$root/flow/constraint.sdc \
    RCX_RULES=$rules SPEF=$work/johnson_counter_$corner.spef \
    "$openroad" -exit -no_init -threads 1 "$root/flow/sta.tcl" > "$log" 2>&1 ||
    fail "timing at the $corner corner failed, see $log"

  for check in setup hold; do
    slack=$(sed -n "s/^${check}_slack_ns = //p" "$log")
    [[ $slack =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no $check slack in $log"
    echo "${check}_slack_${corner}_ns = $slack"
  done
done
