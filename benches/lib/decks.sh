# Sourced by the bench scripts that run the project's decks (benches/*.sp) in a run folder.
# Needs fail() and the helpers of figures.sh and levels.sh.

# Makes the signoff run folder the working folder and gives it what the decks include: the
# corner's header and netlist, the upper levels, and the kit's start-up file with one
# thread a run
enter_run_folder() {
  local root=$1
  mkdir -p "$SIGNOFF_DIR"
  cd "$SIGNOFF_DIR"
  [ "$SIGNOFF_HEADER" -ef header.spice ] || ln -sf "$SIGNOFF_HEADER" header.spice
  [ "$SIGNOFF_NETLIST" -ef netlist.spice ] || ln -sf "$SIGNOFF_NETLIST" netlist.spice
  write_levels "$root" .
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .spiceinit
  echo "set num_threads=1" >> .spiceinit
}

# A project deck runs as a copy with the corner's header, netlist and upper levels after its
# title line, in place of its own includes of the project's cells, and with the project's
# root for $ROOT, as signoff reads it. A cell that the corner's netlist does not hold (the
# tank's own configuration lists the tank alone) comes from its schematic under spice/.
copy_deck() {
  local source=$1 name=$2 root=$3 cell
  { head -n 1 "$source"
    echo ".include header.spice"
    echo ".include netlist.spice"
    echo ".include levels.spice"
    for cell in $(sed -n 's|^\.include \(spice/\)\{0,1\}\([a-z0-9_]*\)\.spice$|\2|p' \
        "$source" "$root/spice/vco.spice" "$root/spice/pll_core.spice" | sort -u); do
      [ "$cell" = vco ] || [ "$cell" = pll_core ] || grep -qiE "^\.subckt $cell( |$)" netlist.spice ||
        echo ".include $root/spice/$cell.spice"
    done
    tail -n +2 "$source" | grep -v '^\.include spice/' | sed "s|\$ROOT\b|$root|g"; } > "$name.sp"
}

# A run fails on a non-zero exit, an aborted analysis or any error line, which is how
# ngspice reports a measure that found nothing.
check_run() {
  local name=$1
  [ -f "$name.rc" ] && [ "$(cat "$name.rc")" = 0 ] || fail "ngspice failed on $name.sp, see $SIGNOFF_DIR/$name.log"
  # The oscillator deck runs a transient that stops short once more at a finer step and
  # says so; every other stop fails the run.
  if stopped_short "$name.log" || grep -qiE 'fatal|cannot open|could not find' "$name.log"; then
    fail "$name.sp did not complete, see $SIGNOFF_DIR/$name.log"
  fi
  ! start_missed "$name.log" || fail "a start line of $name.sp names no node: $(grep -m1 -i 'non-existent' "$name.log")"
  if grep -qE '^Error|failed!$' "$name.log"; then
    fail "$name.sp reported an error: $(grep -m1 -E '^Error' "$name.log")"
  fi
}
