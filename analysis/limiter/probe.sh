#!/bin/bash
# Limiter probe outside CI, on the extraction of the last `make taco`:
#   analysis/limiter/probe.sh osc CORNER ICTRL STOP [LIMITER]   frequency, amplitude, phase
#   analysis/limiter/probe.sh iv CORNER ICTRL                    dead zone and leakage
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
kind=$1 corner=$2 ictrl=$3 stop=$4 limiter=${5:-cuarel_limiter}
runs=$root/build/limiter/$kind/${corner}_${ictrl}_${stop}_$limiter
source=$root/build/signoff/taco/spec/ota/$corner
mkdir -p "$runs"
cd "$runs"
cp "$root/.spiceinit" .
sed -n '1,/^\.param vdd=/p' "$source/run.sp" > header.sp
cp "$source/cells.spice" cells.spice
sed -e "s|/ROOT|$root|g; s|ICTRL|$ictrl|; s|STOP|$stop|; s|LIMITER|$limiter|" "$root/analysis/limiter/$kind.sp" > run.sp
ngspice -b run.sp > run.log 2>&1
if [ "$kind" = osc ]; then
    cd "$root" && python3 -m analysis.tuning --dir "$runs"
else
    grep -E '^(edge_low|edge_high|leak) ' run.log
fi
