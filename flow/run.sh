#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
for tool in openroad yosys klayout; do
  command -v $tool > /dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

# ORFS tracks no change of config.mk or the SDC, so every run starts afresh
rm -rf "$work"
mkdir -p "$work"

orfs=(make -f "$FLOW_HOME/Makefile" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2 OPENROAD_EXE="$(command -v openroad)"
      YOSYS_EXE="$(command -v yosys)")

# the flow writes scratch files into the folder that it runs in
cd "$work"

# synthesis to the finished layout
"${orfs[@]}" > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; echo "flow: ORFS failed, see $work/flow.log" >&2; exit 1; }

# timing of the routed design, each corner in a session of its own
for corner in slow fast; do
  "${orfs[@]}" run NUM_CORES=1 STA_CORNER=$corner RUN_SCRIPT="$root/flow/sta.tcl" \
    RUN_LOG_NAME_STEM=7_sta_$corner > "$work/sta_$corner.log" 2>&1 \
    || { echo "flow: timing at $corner failed, see $work/sta_$corner.log" >&2; exit 1; }
done
