#!/bin/sh
# ----------------------------------------------------------------------------
# bias_candidate.sh
# Headroom bench of the OTA with one cascode-bias form
# ----------------------------------------------------------------------------
# Usage: sh scripts/bias_candidate.sh FORM, from the project's root, with FORM one of
# diode, supply and source. Everything it writes lies under build/bias/FORM.
set -eu
form=$1
bin=${BIN:-.venv/bin}
out=build/bias/$form
root=$out/root

# design and netlist
rm -rf "$out"
mkdir -p "$root/views/spice" "$root/benches"
sed 's/^bias  *= .*/bias         = "'"$form"'"/' designs/lowgm_ota.toml > "$out/design.toml"
grep -q "^bias         = \"$form\"" "$out/design.toml"
"$bin/arlen-sizer" views --design "$out/design.toml" --build "$out" --cell lowgm_ota
cp "$out/views/spice/lowgm_ota.spice" "$root/views/spice/"

# node set of this netlist, since a node set that names a missing net voids every run
cp benches/operating_point.sp benches/gm.sp benches/split.sp "$root/benches/"
"$bin/arlen-sizer" nominal --build "$out" --root "$root"

# a configuration that judges this netlist with its own node set; the linearity bench gives the edge
config=signoff/lowgm_ota.toml
for bench in headroom linearity; do
    sed "s|\$ROOT/benches/nodeset.inc|\$ROOT/$root/benches/nodeset.inc|" benches/$bench.sp > "$out/$bench.sp"
    sed "s|deck = \"benches/$bench.sp\"|deck = \"$out/$bench.sp\"|" "$config" > "$out/$bench.toml"
    grep -q "$out/$bench.sp" "$out/$bench.toml"
    config=$out/$bench.toml
done
sed "s|schematic = \"views/spice/{cell}.spice\"|schematic = \"$root/views/spice/{cell}.spice\"|" "$config" > "$out/lowgm_ota.toml"
grep -q "$root/views/spice" "$out/lowgm_ota.toml"
status=0
signoff sim "$out/lowgm_ota.toml" headroom linearity --schematic > "$out/headroom.log" || status=$?
cat "$out/headroom.log"
exit $status
