# Sourced by the bench scripts. The oscillator and the analog top are not listed cells, so
# that the benches reach the drawn tank through the netlist; a run folder gets them here.

# Writes levels.spice in a run folder: the vco and pll_core subcircuits without their
# includes, which the corner's netlist already holds
write_levels() {
  local root=$1 dir=$2
  { echo "* Written by benches/lib/levels.sh from spice/vco.spice and spice/pll_core.spice"
    grep -hv '^\.include' "$root/spice/vco.spice" "$root/spice/pll_core.spice"; } > "$dir/levels.spice"
}
