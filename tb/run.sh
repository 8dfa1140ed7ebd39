#!/usr/bin/env bash
set -euo pipefail

kind=${1:?bench or reset}
work=${SIGNOFF_DIR:-build/tb}
mkdir -p "$work"
command -v iverilog > /dev/null || { echo "tb: iverilog not found" >&2; exit 1; }

case $kind in
    bench)
        netlist=
        model=${2:-model/pixel.sv}
        sources=(${PIXEL_TABLE:+-DPIXEL_TABLE=\"$PIXEL_TABLE\"} tb/sequencer_bench.sv rtl/sequencer.sv "$model")
        figure=failures ;;
    reset)
        netlist=${2:-}
        if [[ -z $netlist ]]; then
            sources=(tb/sequencer_reset.sv rtl/sequencer.sv)
        else
            cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
            sources=(-DFUNCTIONAL -DUNIT_DELAY=#1 tb/sequencer_reset.sv "$netlist" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v")
        fi
        figure=unknown_outputs ;;
    *)
        echo "tb: unknown run $kind" >&2; exit 1 ;;
esac

for source in "${sources[@]}"; do
    [[ $source == -* || -f $source ]] || { echo "tb: $source missing" >&2; exit 1; }
done

name=$kind${netlist:+_gates}
image="$work/$name.vvp"
log="$work/$name.log"
iverilog -g2012 -o "$image" "${sources[@]}"
vvp -n "$image" | tee "$log"

# The figure must be the last figure line, as a whole number.
last=$(grep -E '^[a-z_]+ = ' "$log" | tail -1)
[[ $last =~ ^$figure\ =\ [0-9]+$ ]] || { echo "tb: the run printed no $figure line" >&2; exit 1; }
