#!/usr/bin/env bash
# Jurtex logic flow run

set -euo pipefail

# Find the project and the run folder
here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
work="${1:-$here/../build/flow/run}"
target="${2:-route}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

# Keep ABC off a long TMPDIR, and take at most four cores
# The flow is the sign-off's longest bench: 49 minutes on four cores and, from its CPU times,
# about 72 on two. Its threaded steps (pin access, global and detailed routing) begin some 20
# minutes in, and the three lane jobs beside it finish during its detailed routing, so it takes
# four cores unless NUM_CORES says otherwise. nproc counts one core under OMP_NUM_THREADS=1,
# which sign-off sets for its simulators.
export TMPDIR=/tmp
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
cores="$(env -u OMP_NUM_THREADS nproc)"
export NUM_CORES="${NUM_CORES:-$(( cores < 4 ? cores : 4 ))}"
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work")

# Run the stock flow with every output under the run folder
echo "flow: make $target for jurtex_logic in $work on $NUM_CORES cores"
cd "$work"
"${flow[@]}" "$target"
echo "flow: $target done"

# Time the routed design at both corners
if [ "$target" = route ]; then
  echo "flow: timing the routed design"
  "${flow[@]}" run RUN_SCRIPT="$here/report.tcl" RUN_LOG_NAME_STEM=jurtex_report
  echo "flow: report done"
fi
