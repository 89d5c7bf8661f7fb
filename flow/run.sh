#!/bin/sh
# Melora controller flow
set -eu

# check the setting
if [ ! -f rtl/melora_ctrl.sv ] || [ ! -f flow/config.mk ]; then
  echo "run.sh: start it from the project's root" >&2
  exit 1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run.sh: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi
root=$(pwd)
out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# start the flow's work folder afresh
work=$out/orfs
rm -rf "$work"
mkdir -p "$work"
results=$work/results/ihp-sg13g2/melora_ctrl/base
reports=$work/reports/ihp-sg13g2/melora_ctrl/base
logs=$work/logs/ihp-sg13g2/melora_ctrl/base

# Give KLayout a home in the run folder: it writes one on every start, and HOME may be empty.
KLAYOUT_HOME=$out/klayout
export KLAYOUT_HOME

# Run each stage in the work folder: the flow writes some files into the folder it starts in.
stage() {
  echo "running $1"
  if ! (cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" NUM_CORES=2 "$2") > "$out/$2.log" 2>&1; then
    tail -n 30 "$out/$2.log" >&2
    echo "run.sh: $1 failed; see $out/$2.log" >&2
    exit 1
  fi
}

stage synthesis synth
stage floorplan floorplan
stage placement place
stage "clock tree synthesis" cts
stage routing route
stage finishing finish

# check the results
for file in 6_final.odb 6_final.spef 6_final.gds; do
  if [ ! -s "$results/$file" ]; then
    echo "run.sh: the flow left no $file" >&2
    exit 1
  fi
done

# count the routing violations
echo "counting routing violations"
drc=$reports/5_route_drc.rpt
if [ ! -f "$drc" ] || ! grep -q "Number of violations" "$logs/5_2_route.log"; then
  echo "run.sh: no detailed-routing report" >&2
  exit 1
fi
violations=$(grep -c "violation type" "$drc" || true)
logged=$(grep "Number of violations" "$logs/5_2_route.log" | tail -n 1 | sed 's/.*= *\([0-9]*\).*/\1/')
if [ "$violations" != "$logged" ]; then
  echo "run.sh: the router's report holds $violations violations and its log $logged" >&2
  exit 1
fi

# time each corner alone
for corner in slow fast; do
  echo "timing the $corner corner"
  case $corner in
    slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! MELORA_ODB=$results/6_final.odb MELORA_SPEF=$results/6_final.spef MELORA_SDC=$root/flow/melora_ctrl.sdc \
      MELORA_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/$lib \
      openroad -no_init -no_splash -exit -threads 2 flow/slack.tcl > "$out/slack_$corner.log" 2>&1; then
    tail -n 20 "$out/slack_$corner.log" >&2
    echo "run.sh: timing at the $corner corner failed; see $out/slack_$corner.log" >&2
    exit 1
  fi
done

# take the worst of both corners
worst() {
  value=$(cat "$out/slack_slow.log" "$out/slack_fast.log" | awk -v name="$1" '
    $1 == "slack" && $2 == name { count++; if (count == 1 || $3 < value) value = $3 }
    END { if (count == 2) printf "%.4f", value }')
  if [ -z "$value" ]; then
    echo "run.sh: no $1 slack from both corners" >&2
    exit 1
  fi
}

worst setup
setup=$value
worst hold
hold=$value

# print the figures
echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
