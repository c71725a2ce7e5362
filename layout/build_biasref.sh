#!/bin/sh
# Bias core and reference build
set -e
cd "$(dirname "$0")/.."
PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# netlist the schematic
echo "netlisting eritrip_biasref"
mkdir -p "$HOME/.xschem" build/xschem
xschem -n -s -q -x --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
  --tcl 'set undo_type memory; set top_is_subckt 1' \
  -o build/xschem -N eritrip_biasref.spice xschem/eritrip_biasref.sch
test -s build/xschem/eritrip_biasref.spice

# draw the layout
echo "drawing eritrip_biasref"
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
  layout/eritrip_biasref.tcl
test -s build/layout/eritrip_biasref.mag
