#!/bin/bash
# Element currents of cuarel_taco on the waveforms of a THD run, outside CI:
#   analysis/distortion/currents.sh THD_RUN_FOLDER record|sines [NETLIST_FOLDER]
# THD_RUN_FOLDER is one corner's folder of the thd bench (signoff sim signoff/taco.toml thd).
# The cells are signoff's RC extraction that the last `make taco-view` made, each reduced by
# analysis/view.py as cuarel_taco's view is: on the full extraction the deck ran about 2.5
# times slower.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
run=$(cd "$1" && pwd)
drive=$2
netlists=${3:-$root/build/view/pex/netlists}
out=$root/build/distortion/$(basename "$run")_$drive
mkdir -p "$out"
cd "$out"
cp "$root/.spiceinit" .

# THE RUN'S LAST RECORD AND ICTRL
runs=$(sed -n 's/^thd_runs = \([0-9]*\)$/\1/p' "$run/run.log")
ictrl=$(sed -n "s/^thd_run $runs: ICTRL \([^ ]*\) uA at .*/\1/p" "$run/run.log")
[ -n "$runs" ] && [ -n "$ictrl" ] || { echo "currents.sh: no trimmed run in $run/run.log" >&2; exit 1; }
tail -n +2 "$run/thd_$runs.dat" | awk '{ print $1, $2, $3 }' > waves.txt
end=$(tail -n 1 waves.txt | awk '{ print $1 }')

# NODE SOURCES
case $drive in
record)
    sources="Anodes %vd([outi 0 outq 0]) record
.model record filesource(file=\"waves.txt\" amploffset=[0 0] amplscale=[1 1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)" ;;
sines)
    sources=$(cd "$root" && python3 -m analysis.distortion --sines "$run/thd_$runs.dat") ;;
*)
    echo "currents.sh: the drive is record or sines, not '$drive'" >&2; exit 1 ;;
esac

# CELLS AND DECK
for cell in ota1 ota2 ota4 limiter bias; do
    (cd "$root" && python3 -m analysis.view "$netlists/cuarel_$cell.spice" \
        "$netlists/../cells/cuarel_$cell/layout.gds" "$out/cuarel_$cell.spice") > /dev/null
done
{
    head -n 1 "$root/analysis/distortion/currents.sp"
    cat "$run/header.spice"
    echo ".param ictrl=${ictrl}u record_end=$end"
    echo "$sources"
    for cell in ota1 ota2 ota4 limiter bias; do
        cat "cuarel_$cell.spice"
    done
    tail -n +2 "$root/analysis/distortion/currents.sp"
} > run.sp
ngspice -b run.sp > run.log 2>&1
if grep -q '^Error' run.log; then
    grep '^Error' run.log >&2
    exit 1
fi
cd "$root"
python3 -m analysis.distortion "$out/currents.dat"
