#!/bin/sh
# Runs one bench deck on a netlist outside signoff, for the review runs and the bench tests:
#   benches/run.sh NETLIST BENCH PROCESS VDD TEMP [NAME=VALUE ...]
set -eu
[ $# -ge 5 ] || { echo "usage: benches/run.sh NETLIST BENCH PROCESS VDD TEMP [NAME=VALUE ...]" >&2; exit 2; }
netlist=$1 bench=$2 process=$3 vdd=$4 temp=$5
shift 5
[ -s "$netlist" ] || { echo "benches/run.sh: no netlist $netlist" >&2; exit 1; }
[ -s "$bench" ] || { echo "benches/run.sh: no bench $bench" >&2; exit 1; }
case $netlist in /*) ;; *) netlist=$(pwd)/$netlist ;; esac
models=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice

# the nominal trim code
trim=$(cd "$(dirname "$0")/.." && pwd)/build/schematic/trim_code.spice
[ -s "$trim" ] || { echo "benches/run.sh: no trim code $trim" >&2; exit 1; }
for bit in 3 2 1 0; do
    grep -q -E "(^|[[:space:]])trim_bit$bit=[01]([[:space:]]|\$)" "$trim" ||
        { echo "benches/run.sh: $trim sets no trim_bit$bit of 0 or 1" >&2; exit 1; }
done

folder=build/runs/$(basename "$netlist" .spice).$(basename "$bench" .sp).$process.$temp.$$
mkdir -p "$folder"
{
    echo "* $(basename "$bench") on $(basename "$netlist") at $process, $vdd V, $temp C"
    echo ".lib $models $process"
    echo ".include $netlist"
    echo ".include $trim"
    echo ".param vdd=$vdd"
    for param in "$@"; do
        echo ".param $param"
    done
    echo ".temp $temp"
    tail -n +2 "$bench"
} > "$folder/deck.sp"

cd "$folder"
OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1 || { echo "benches/run.sh: ngspice failed, see $folder/run.log" >&2; exit 1; }
if grep -q -i -E '^error|fatal' run.log; then
    echo "benches/run.sh: ngspice reported an error, see $folder/run.log" >&2
    exit 1
fi
grep -E '^[a-z0-9_]+ += ' run.log | sed "s/^/$process $temp: /"
