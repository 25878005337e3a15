#!/usr/bin/env bash
# ovecal_ctrl flow on sky130hd
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
config=$root/flow/config.mk
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Keep Yosys's abc on a short temporary path, because it hangs under a long TMPDIR.
export TMPDIR=/tmp

orfs() {
  make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" "$@"
}

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Start from an empty run folder, so that every figure comes from this run
rm -rf "$work"
mkdir -p "$work/home"
cd "$work"

# Give the tools a home of their own, because Yosys and KLayout write dot folders there
export HOME=$work/home
start=$SECONDS

# Run the stock flow stage by stage
for stage in synth floorplan place cts grt route finish; do
  echo "flow: $stage, at $((SECONDS - start)) s"
  if ! orfs "$stage" >> flow.log 2>&1; then
    tail -n 30 flow.log >&2
    fail "$stage failed after $((SECONDS - start)) s, see $work/flow.log"
  fi
done
echo "flow: routed in $((SECONDS - start)) s"

results=$work/results/sky130hd/ovecal_ctrl/base
reports=$work/reports/sky130hd/ovecal_ctrl/base
logs=$work/logs/sky130hd/ovecal_ctrl/base
[[ -s $results/6_final.odb ]] || fail "no 6_final.odb"

# Time the layout at each corner in a session of its own
for corner in slow fast; do
  echo "flow: timing at $corner"
  orfs run RUN_SCRIPT="$root/flow/report.tcl" OVECAL_CORNER=$corner \
    RUN_LOG_NAME_STEM=7_timing_$corner >> flow.log 2>&1 || true
  [[ -s $reports/7_timing_$corner.txt ]] || fail "timing at $corner wrote no figures, see $logs/7_timing_$corner.log"
  while read -r name slack from to; do
    printf '  %-16s %8s ns  %s -> %s\n' "$name" "$slack" "$from" "$to"
  done < "$reports/7_timing_$corner.txt"
  [[ -s $reports/7_clock_to_pins_$corner.txt ]] || fail "timing at $corner wrote no clock-to-pin delays"
  while read -r name early late; do
    printf '  clock to %-8s %6s to %6s ns\n' "$name" "$early" "$late"
  done < "$reports/7_clock_to_pins_$corner.txt"
done

# Hold the comparator clock to the least delay that the loop budget lets the DAC settle in
early=$(python3 "$root/flow/loop_budget.py" --get trial.clock_to_clk_cmp_early)
least=$(awk '$1 == "clk_cmp" { clk_cmp = $2 } $1 == "registers" { mean = $2 }
  END { if (clk_cmp != "" && mean != "") printf "%.3f", clk_cmp - mean }' "$reports/7_clock_to_pins_slow.txt")
[[ -n $least ]] || fail "no clk_cmp delay at the slow corner"
clk_cmp_margin=$(awk -v least="$least" -v early="$early" 'BEGIN { printf "%.3f", least - early }')
echo "flow: clk_cmp leaves at least $least ns after the registers' clock at the slow corner (budget $early ns)"

# Take the worst of both corners
figure() {
  local name=$1 values
  values=$(awk -v name="$name" '$1 == name { print $2 }' "$reports"/7_timing_{slow,fast}.txt)
  [[ $(grep -cE '^-?[0-9]+(\.[0-9]+)?$' <<< "$values") == 2 ]] || fail "no $name figure at each corner"
  sort -g <<< "$values" | head -n 1
}
setup=$(figure setup)
hold=$(figure hold)

# Count the router's markers in its report and compare with its last count in the log
[[ -f $reports/5_route_drc.rpt ]] || fail "no 5_route_drc.rpt"
markers=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
logged=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$' || true)
[[ -n $logged ]] || fail "no violation count in 5_2_route.log"
[[ $markers == "$logged" ]] || fail "route report has $markers markers, the log says $logged"

# Report the antenna check that closes the route stage
antennas=$(grep -o 'Found [0-9]* net violations' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]\+' || true)
[[ -n $antennas ]] || fail "no antenna check in 5_2_route.log"

# Report the controller's power at the fast corner, with the timer's default activity
power=$(cat "$reports/7_power_fast.txt" 2>/dev/null || true)
[[ $power =~ ^[0-9]+(\.[0-9]+)?$ ]] || fail "no power figure at the fast corner"

echo "flow: done in $((SECONDS - start)) s"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $markers"
echo "antenna_violations = $antennas"
echo "clk_cmp_early_margin_ns = $clk_cmp_margin"
echo "power_uw = $power"
