#!/usr/bin/env bash
# Loop bench with some blocks behavioural: mixed.sh RUN_DIR [BLOCK ...]
# The named blocks are taken from spice/ as transistors, the rest from blocks.sp.
# Runs at the typical corner.
set -e -o pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
dir=$1; shift
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

cat > "$dir/header.spice" <<END
* tt
.lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
END

# One definition of each block, then the top without its includes
{
  awk '/^\.subckt/ { keep = 0 } /^\.subckt / { name = $2 } { print }' "$root/benches/behavioural/blocks.sp" |
    awk -v take=" $* " '
      /^\.subckt / { skip = index(take, " " $2 " ") > 0 }
      !skip || /^\.model beh_/ { print }
      /^\.ends/ { skip = 0 }'
  for block in "$@"; do
    echo "* $block"
    grep -v '^\.include' "$root/spice/$block.spice"
    case $block in
      vco) grep -hv '^\.include' "$root/spice/tank.spice" "$root/spice/coil.spice" "$root/spice/tailbias.spice" ;;
    esac
  done
  sed -n '/^\.subckt pll_core/,/^\.ends/p' "$root/spice/pll_core.spice"
} > "$dir/cells.spice"
echo "* Written by benches/behavioural/mixed.sh: the top and its blocks are in cells.spice" > "$dir/levels.spice"

[ -z "${MIXED_CELLS_ONLY:-}" ] || exit 0

no_kick=1
case " $* " in *" vco "*) no_kick= ;; esac
SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/cells.spice SIGNOFF_DIR=$dir \
  SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27 SIGNOFF_SEED=1 LOOP_NO_KICK=$no_kick LOOP_LEVELS=$dir/levels.spice \
  "$root/benches/loop/run.sh"
