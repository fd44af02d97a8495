#!/bin/sh
# IREF shift of olive_ref without the leakage compensators MSC1 and MSC2, on the schematic netlist:
#   review/leakage_uncompensated.sh
set -eu
cd "$(dirname "$0")/.."
PDK_ROOT=${PDK_ROOT:?PDK_ROOT is not set}
xschemrc=$PDK_ROOT/${PDK:-sky130A}/libs.tech/xschem/xschemrc
folder=build/review/uncompensated
design=$folder/design/olive_ref
trim=build/schematic/trim_code.spice
[ -s "$trim" ] || { echo "uncompensated: no trim code $trim, which the leakage bench includes" >&2; exit 1; }

# copy of the design without MSC1 and MSC2
rm -rf "$folder"
mkdir -p "$folder/design"
cp -R design/olive_ref "$folder/design/"
before=$(cat "$design/schematic.tcl" "$design/sizes.tcl" | wc -l)
if patch -p1 -l -N --batch -s --dry-run -d "$folder" < review/leakage_uncompensated.patch > /dev/null 2>&1; then
    patch -p1 -l -N --batch -s -d "$folder" < review/leakage_uncompensated.patch
    echo "uncompensated: review/leakage_uncompensated.patch applied"
else
    # The patch follows the files' present neighbours; where they have moved, the two lines go by name.
    sed -i -E '/^[[:space:]]+MSC[12][[:space:]]+\{/d' "$design/schematic.tcl" "$design/sizes.tcl"
    echo "uncompensated: the patch does not apply, MSC1 and MSC2 removed by sed"
fi
after=$(cat "$design/schematic.tcl" "$design/sizes.tcl" | wc -l)
if [ $((before - after)) -ne 4 ] || grep -q -E 'MSC[12]' "$design/schematic.tcl" "$design/sizes.tcl"; then
    echo "uncompensated: expected MSC1 and MSC2 once each in schematic.tcl and sizes.tcl, $((before - after)) lines went" >&2
    exit 1
fi

# schematic and netlist, as the Makefile writes them
tclsh "$design/schematic.tcl" "$folder/olive_ref.sch"
mkdir -p "$folder/xschem/.xschem"
HOME=$(pwd)/$folder/xschem xschem -n -s -q -x --rcfile "$xschemrc" \
    --tcl 'set undo_type memory' --command 'set lvs_netlist 1; xschem netlist' \
    -o "$folder/xschem" -N olive_ref.spice "$folder/olive_ref.sch"
test -s "$folder/xschem/olive_ref.spice"
{ echo '* olive_ref netlist without MSC1 and MSC2, written by xschem from the review schematic'
  grep -v '^\*\* sch_path' "$folder/xschem/olive_ref.spice"; } > "$folder/olive_ref.spice"

# only the injectors are left to remove
for corner in "ff 1.8 85" "sf 1.0 85"; do
    set -- $corner
    figures=$(tclsh benches/leakage.tcl --nets "VREF NG" "$folder/olive_ref.spice" "$@")
    echo "$figures" | grep '^iref_shift_pct = ' | sed "s/^/uncompensated $1 $2 V $3 C: /"
done
