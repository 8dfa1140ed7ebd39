#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in openroad yosys make sha256sum; do
    command -v $tool > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

# STOCK FLOW
rm -rf "$build/logs" "$build/objects" "$build/reports" "$build/results" "$build/sta"
(cd "$build" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$build" BAOQEN_ROOT="$root" NUM_CORES=2 finish) \
    > "$build/flow.log" 2>&1 || { tail -40 "$build/flow.log"; echo "flow: the stock flow failed, see $build/flow.log" >&2; exit 1; }

# SIGN-OFF TIMING AND ROUTING CHECKS
# One session for each corner, so no corner's latency leaks into another.
results="$build/results/sky130hd/sequencer/base"
mkdir -p "$build/sta"
for corner in slow_hot slow_cold fast_cold fast_hot; do
    case $corner in
        slow_hot)  lib=sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        slow_cold) lib=sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast_cold) lib=sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
        fast_hot)  lib=sky130_fd_sc_hd__ff_100C_1v95.lib ;;
    esac
    STA_CORNER=$corner STA_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/$lib" \
    STA_ODB="$results/6_final.odb" STA_SPEF="$results/6_final.spef" STA_SDC="$root/flow/sequencer.sdc" \
    STA_REPORT="$build/sta/$corner.rpt" \
        openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$build/sta/$corner.log" 2>&1 \
        || { tail -20 "$build/sta/$corner.log"; echo "flow: timing failed at $corner" >&2; exit 1; }
done
cp "$build/logs/sky130hd/sequencer/base/5_2_route.log" "$build/sta/route.log"

# SOURCES OF THIS BUILD
(cd "$root" && sha256sum rtl/sequencer.sv flow/config.mk flow/sequencer.sdc flow/padding.tcl flow/sta.tcl) \
    > "$build/sources.sha256"
python3 "$root/flow/figures.py" "$build"
