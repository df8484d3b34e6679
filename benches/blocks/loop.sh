# Loop mode of bench blocks: the corner's transistor loop and the model's phase step beside it.
# Sourced by benches/blocks/run.sh; expects fail, figure, calc and the SIGNOFF_* variables.

# Settling run of the two-run loop bench as the transistor reference, in its own folder.
# Its chain of runs (fits, then the ten cycles on transistors) is the longest of the
# sign-off run, so it asks for a higher priority; where that is not allowed it runs at
# the usual one. Priority orders the runs and changes no figure.
transistor_loop() {
  local folder=$1
  renice -n -5 -p "$BASHPID" > /dev/null 2>&1 || true
  mkdir -p "$folder"
  SIGNOFF_DIR=$folder "$root/benches/tworun/run.sh" > "$folder/tworun.fig" ||
    fail "the two-run loop bench failed, see $folder"
}

# Phase step of the model at the transistor run's band, trim, preset error and length
compare_loop() {
  local params=$1 folder=$2
  # The settling run ends one reference edge short of a whole last cycle, so its last cycle
  # is left out of the comparison.
  local cycles=$(( ${SETTLE_CYCLES:-100} - 1 ))

  source "$root/benches/loop/presets.sh"
  loop_presets "$SIGNOFF_CORNER" || fail "no loop preset for corner $SIGNOFF_CORNER"

  "$tsmeasure" offsets --file "$folder/settle.txt" --ref 'v(ref_clk)' --div 'v(div_clk)' \
    --vdd "$SIGNOFF_VDD" --release "$(figure release_s "$folder/settle.log")" --cycles "$cycles" \
    --out "$folder/transistor_step.txt" > "$folder/transistor_step.fig"
  local step_ps
  step_ps=$(figure step_ps "$folder/transistor_step.fig")

  "$tsmodel" step --params "$params" --band "$band" --trim "$trim" \
    --vctrl lock --fref 200e6 \
    --error "$(calc "$step_ps*1e-12")" --cycles "$cycles" --out "$folder/model_step.txt" \
    > "$folder/model_step.fig" || fail "the model's phase step failed"

  "$tsmeasure" compare --model "$folder/model_step.txt" --reference "$folder/transistor_step.txt" \
    --step "$step_ps" > "$folder/compare.fig"

  # The model's 6 GHz point in the band against the core's, from the oscillator fit of the
  # transistor run (the output buffer and divider on the tank)
  local model_vctrl fit_vlock
  model_vctrl=$(figure model_vctrl_v "$folder/model_step.fig")
  fit_vlock=$(figure fit_vlock_v "$folder/tworun.fig")

  # CPU seconds per simulated microsecond, model against ngspice on the same step
  local settle_cpu model_cpu model_us settle_us
  settle_cpu=$(figure settle_cpu_s "$folder/tworun.fig")
  model_cpu=$(figure model_cpu_s "$folder/model_step.fig")
  model_us=$(figure model_sim_us "$folder/model_step.fig")
  settle_us=$(calc "($(figure release_s "$folder/settle.log") + $cycles*5e-9 + 1e-9)*1e6")

  cat "$folder/tworun.fig"
  cat <<END
model_error_pct = $(figure model_error_pct "$folder/compare.fig")
model_compared_cycles = $(figure compared_cycles "$folder/compare.fig")
model_worst_cycle = $(figure worst_cycle "$folder/compare.fig")
model_step_ps = $step_ps
model_vctrl_v = $model_vctrl
curve_lock_mv = $(calc "1000*($model_vctrl > $fit_vlock ? $model_vctrl - $fit_vlock : $fit_vlock - $model_vctrl)")
model_cpu_s_per_us = $(calc "$model_cpu/$model_us")
ngspice_cpu_s_per_us = $(calc "$settle_cpu/$settle_us")
model_speed_ratio = $(calc "($settle_cpu/$settle_us)/($model_cpu/$model_us)")
END
}
