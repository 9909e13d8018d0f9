#!/bin/sh
# cal_sar through the stock OpenROAD flow, then its violations and worst slack
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
work=$out/orfs
liberty=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
: "${FLOW_HOME:?FLOW_HOME is not set}"

rm -rf "$work"
mkdir -p "$work/runtime"
chmod 700 "$work/runtime"
: > "$out/flow.log"

# The flow's image step starts Qt, which wants a private runtime folder.
export XDG_RUNTIME_DIR="$work/runtime"
export NUM_CORES="${NUM_CORES:-2}"

start=$(date +%s)
for target in finish drc; do
    if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" $target \
            >> "$out/flow.log" 2>&1; then
        tail -n 40 "$out/flow.log"
        echo "make $target failed, see $out/flow.log" >&2
        exit 1
    fi
done
echo "flow and DRC took $(( $(date +%s) - start )) s"

# slack, one corner loaded at a time
results=$work/results/sky130hd/cal_sar/base
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    if ! LIBERTY=$lib RESULTS=$results SDC=$root/flow/constraint.sdc \
            openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$out/sta_$corner.log" 2>&1; then
        tail -n 20 "$out/sta_$corner.log"
        echo "timing at the $corner corner failed, see $out/sta_$corner.log" >&2
        exit 1
    fi
done

python3 "$root/flow/figures.py" "$work" "$out/sta_slow.log" "$out/sta_fast.log"
