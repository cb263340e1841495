#!/usr/bin/env bash
# Takes rtl/ through the stock ORFS flow on sky130hd; the work goes to $SIGNOFF_DIR or build/flow.
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
work="${SIGNOFF_DIR:-$here/../build/flow}"

for tool in yosys openroad make; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME does not hold ORFS" >&2; exit 1; }
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "no sky130A under PDK_ROOT" >&2; exit 1; }

mkdir -p "$work"
cd "$work"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work"
  YOSYS_EXE="$(command -v yosys)" OPENROAD_EXE="$(command -v openroad)" NUM_CORES=2)
"${orfs[@]}"

# CORNER REPORT
"${orfs[@]}" --no-print-directory run RUN_SCRIPT="$here/corners.tcl" RUN_LOG_NAME_STEM=6_corners
