#!/usr/bin/env bash
# Newton iterates of a stopped run
#
# Usage: probe_run.sh RUN_FOLDER STOP_TIME OUT
# RUN_FOLDER holds the run.sp and cells.spice that signoff wrote for a run that stopped,
# and STOP_TIME is the time that its log gives. The run is repeated in OUT with the kit's
# PSP library wrapped by osdi_probe.c, which reports every transistor evaluated with a
# terminal past 3 V after the last accepted time point. iterates.py reads the report.
set -euo pipefail
if [ $# -ne 3 ]; then
    echo "usage: probe_run.sh RUN_FOLDER STOP_TIME OUT" >&2
    exit 2
fi
source_folder=$1
stop_time=$2
out=$3
here=$(cd "$(dirname "$0")" && pwd)
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice

# Build the probe beside the run
rm -rf "$out"
mkdir -p "$out"
gcc -O1 -shared -fPIC "$here/osdi_probe.c" -o "$out/osdi_probe.osdi" -ldl
cp "$source_folder/run.sp" "$source_folder/cells.spice" "$out/"

# Load the probe in place of the kit's PSP library
{
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    echo "set norefvalue"
    echo "osdi $kit/osdi/mosvar.osdi"
    echo "osdi $out/osdi_probe.osdi"
    echo "osdi $kit/osdi/psp103_nqs.osdi"
    echo "osdi $kit/osdi/r3_cmc.osdi"
} > "$out/.spiceinit"

# Report from just after the last accepted point, where the failing attempts begin
echo "probe_run: repeating $source_folder to its stop at $stop_time s"
start=$(awk -v t="$stop_time" 'BEGIN { printf "%.9e", t + 1e-13 }')
cd "$out"
PDK=ihp-sg13g2 PROBE_LIBRARY="$kit/osdi/psp103.osdi" PROBE_START="$start" PROBE_LIMIT=-1 PROBE_MOST=6000 \
    ngspice -b run.sp > run.log 2> probe.log || true
if ! grep -q "Timestep too small" probe.log run.log; then
    echo "probe_run: the repeated run did not stop" >&2
    exit 1
fi
echo "probe_run: $(grep -c '^probe [0-9]' probe.log) device evaluations written to $out/probe.log"
