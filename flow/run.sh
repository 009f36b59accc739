#!/usr/bin/env bash
# Jurtex logic flow run

set -euo pipefail

# Find the project and the run folder
here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/.." && pwd)"
work="${1:-$root/build/flow/run}"
target="${2:-route}"
mkdir -p "$(dirname "$work")"
work="$(cd "$(dirname "$work")" && pwd)/$(basename "$work")"

# Keep ABC off a long TMPDIR, and take four cores unless NUM_CORES says otherwise
# nproc counts one core under OMP_NUM_THREADS=1, which sign-off sets for its simulators.
export TMPDIR=/tmp
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
cores="$(env -u OMP_NUM_THREADS nproc)"
export NUM_CORES="${NUM_CORES:-$(( cores < 4 ? cores : 4 ))}"
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work")

# Hold the run folder for one run at a time
# CI builds the routed logic beside the other benches, and the sign-off's flow bench then waits
# here for that build and times it instead of building it twice.
exec 9> "$work.lock"
echo "flow: waiting for $work"
flock 9

# Start the folder again when a source of the build has changed since it was built
# The stock flow's own make rules follow the RTL but not this folder's configuration, so the
# stamp covers the RTL, every file of flow/, the kit and the flow. The timing report runs again
# every time and the view script reads a finished run, so those two are left out.
stamp="$( { cd "$root" && find rtl flow -type f ! -name report.tcl ! -name views.tcl |
            LC_ALL=C sort | xargs sha256sum;
            echo "PDK_ROOT=$PDK_ROOT FLOW_HOME=$FLOW_HOME"; } | sha256sum | cut -d ' ' -f 1)"
if [ -d "$work" ] && [ "$(cat "$work/sources.sha256" 2>/dev/null)" != "$stamp" ]; then
  echo "flow: sources changed since $work was built, starting again"
  rm -rf "$work"
fi
mkdir -p "$work"
echo "$stamp" > "$work/sources.sha256"

# Run the stock flow with every output under the run folder
# make does nothing where the folder already holds a finished run of these sources.
echo "flow: make $target for jurtex_logic in $work on $NUM_CORES cores"
cd "$work"
"${flow[@]}" "$target"
echo "flow: $target done"

# Time the routed design at its three views
if [ "$target" = route ]; then
  echo "flow: timing the routed design"
  "${flow[@]}" run RUN_SCRIPT="$here/report.tcl" RUN_LOG_NAME_STEM=jurtex_report
  echo "flow: report done"
fi
