# Noise estimates for the loop model, sourced by bench blocks: measure_noise PARAMS_FILE
# runs the noise decks in the current folder and appends the noise entries.

noise_number='-?[0-9.]+([eE][-+]?[0-9]+)?'

# value of one "name = number" line of a log; fails when it is missing or garbled
noise_figure() {
  local log=$1 name=$2 value
  value=$(grep -iE "^$name = $noise_number\$" "$log" | tail -n 1 | awk '{ print $3 }')
  [ -n "$value" ] || { echo "error: $name missing or unreadable in $log" >&2; return 1; }
  echo "$value"
}

# Least squares of S(f) = white + flicker / f on relative error, both parts kept
# non-negative. Reads "f S" lines, prints "white flicker worst_relative_error".
# Points at or under zero (a difference below the simulator's resolution) are left
# out, and with fewer than two left both parts are zero.
noise_fit() {
  awk '
    { total++; if (!($1 > 0) || $2 == "") bad = 1; if ($2 > 0) { n++; f[n] = $1; s[n] = $2 } }
    END {
      if (total < 3 || bad) { print "error: fewer than three spectrum points" > "/dev/stderr"; exit 1 }
      if (n < 2) { printf "%.6e %.6e %.4f\n", 0, 0, 0; exit 0 }
      for (i = 1; i <= n; i++) {
        u = 1 / s[i]; v = 1 / (f[i] * s[i])
        uu += u * u; uv += u * v; vv += v * v; su += u; sv += v
      }
      det = uu * vv - uv * uv
      w = (su * vv - sv * uv) / det; k = (sv * uu - su * uv) / det
      if (k < 0) { k = 0; w = su / uu }
      if (w < 0) { w = 0; k = sv / vv }
      for (i = 1; i <= n; i++) {
        e = (w + k / f[i]) / s[i] - 1; if (e < 0) e = -e; if (e > worst) worst = e
      }
      printf "%.6e %.6e %.4f\n", w, k, worst
    }'
}

# Bound from above of a spectrum that falls at least as fast as 1/f from f_low: K through
# the first positive point at or above f_low, W for any later point still above K/f. Reads
# "f S" lines, prints "white flicker" like noise_fit; points at or under zero are left out.
noise_bound() {
  local f_low=$1
  awk -v flow="$f_low" '
    { if (!($1 > 0) || $2 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) bad = 1; if ($1 >= flow * 0.999) { total++; if ($2 > 0) { n++; f[n] = $1; s[n] = $2 } } }
    END {
      if (total < 3 || bad) { print "error: a garbled spectrum point, or fewer than three from " flow " Hz" > "/dev/stderr"; exit 1 }
      if (n < 1) { printf "%.6e %.6e\n", 0, 0; exit 0 }
      first = 1
      for (i = 2; i <= n; i++) if (f[i] < f[first]) first = i
      k = s[first] * f[first]; w = 0
      for (i = 1; i <= n; i++) { e = s[i] - k / f[i]; if (e > w) w = e }
      printf "%.6e %.6e\n", w, k
    }'
}

# spectrum of one tag from a log: "f S" lines, for the points up to f_max
noise_spectrum() {
  local log=$1 frequency_tag=$2 value_tag=$3 f_max=$4
  awk -v ft="$frequency_tag" -v vt="$value_tag" -v fmax="$f_max" '
    BEGIN { IGNORECASE = 1 }
    $2 == "=" {
      if (match($1, "^" ft "[0-9]+_hz$")) { i = substr($1, length(ft) + 1); sub(/_hz$/, "", i); f[i] = $3 }
      if (match($1, "^" vt "[0-9]+_[a-z0-9]+_hz$")) { i = substr($1, length(vt) + 1); sub(/_.*$/, "", i); s[i] = $3 }
    }
    END { for (i in f) if ((i in s) && f[i] <= fmax * 1.001) print f[i], s[i] }' "$log" | sort -g
}

# Runs one deck from benches/blocks in the current folder; appends its CPU seconds.
noise_deck() {
  local deck=$1 name=${1%.sp} cpu
  cp "$noise_decks/$deck" "$deck"
  local TIMEFORMAT=%U
  { time PDK=ihp-sg13g2 ngspice -b "$deck" > "$name.log" 2>&1; } 2> "$name.cpu" \
    || { echo "error: ngspice failed on $deck, see $PWD/$name.log" >&2; return 1; }
  if grep -qiE 'fatal|aborted|no such (vector|variable)|can.t evaluate|RHS .* invalid|singular matrix|timestep too small|measure.*failed|out of interval|on non-existent node' "$name.log"; then
    echo "error: $deck did not run cleanly, see $PWD/$name.log" >&2; return 1
  fi
  cpu=$(tail -n 1 "$name.cpu")
  echo "noise_${name#noise_}_cpu_s = $cpu"
  noise_cpu_total=$(awk -v a="$noise_cpu_total" -v b="$cpu" 'BEGIN { print a + b }')
}

# band whose curve in the parameter file reaches f_target nearest vctrl_v, or -1
noise_band_hint() {
  local params=$1 vctrl=$2 target_ghz=$3
  awk -v vc="$vctrl" -v ft="$target_ghz" '
    $1 == "osc_vctrl_v" && $2 == "=" { n = NF - 2; for (i = 1; i <= n; i++) v[i] = $(i + 2) }
    $1 ~ /^osc_band[0-9]+_ghz$/ && $2 == "=" {
      b = $1; gsub(/[^0-9]/, "", b); for (i = 1; i <= NF - 2; i++) f[b, i] = $(i + 2); m[b] = NF - 2
    }
    END {
      best = -1; err = 1e9
      for (b = 0; b < 16; b++) {
        if (!(b in m) || m[b] != n || n < 2) { print -1; exit }
        i = 1; while (i < n - 1 && v[i + 1] < vc) i++
        fb = f[b, i] + (f[b, i + 1] - f[b, i]) * (vc - v[i]) / (v[i + 1] - v[i])
        e = fb - ft; if (e < 0) e = -e
        if (e < err) { err = e; best = b }
      }
      print best
    }' "$params"
}

# Harmonics 0 to 3 of the impulse sensitivity from the kick lines of the log, by least
# squares. A kick whose residual passes three times the rms residual is dropped once
# and the fit repeated. Linearity is the least-squares scale of the larger kicks against
# the fit over that of the smaller ones. Prints "g0sq g1sq g2sq g3sq rms kicks_used
# linearity", with g_n the complex coefficients in rad/C.
noise_isf_fit() {
  local log=$1 charge=$2
  awk -v small="$charge" '
    function solve(   p, r, c, best, t, m, total) {
      for (r = 1; r <= 7; r++) { y[r] = 0; for (c = 1; c <= 7; c++) a[r, c] = 0 }
      used = 0
      for (i = 1; i <= n; i++) {
        if (drop[i]) continue
        used++
        for (r = 1; r <= 7; r++) { y[r] += b[i, r] * g[i]; for (c = 1; c <= 7; c++) a[r, c] += b[i, r] * b[i, c] }
      }
      if (used < 8) { print "error: only " used " usable kicks" > "/dev/stderr"; exit 1 }
      for (p = 1; p <= 7; p++) {
        best = p
        for (r = p + 1; r <= 7; r++) if ((a[r, p] < 0 ? -a[r, p] : a[r, p]) > (a[best, p] < 0 ? -a[best, p] : a[best, p])) best = r
        for (c = 1; c <= 7; c++) { t = a[p, c]; a[p, c] = a[best, c]; a[best, c] = t }
        t = y[p]; y[p] = y[best]; y[best] = t
        if (a[p, p] == 0) { print "error: kick phases do not cover the cycle" > "/dev/stderr"; exit 1 }
        for (r = p + 1; r <= 7; r++) { m = a[r, p] / a[p, p]; for (c = p; c <= 7; c++) a[r, c] -= m * a[p, c]; y[r] -= m * y[p] }
      }
      for (p = 7; p >= 1; p--) { t = y[p]; for (c = p + 1; c <= 7; c++) t -= a[p, c] * z[c]; z[p] = t / a[p, p] }
      total = 0
      for (i = 1; i <= n; i++) {
        fit[i] = 0; for (r = 1; r <= 7; r++) fit[i] += b[i, r] * z[r]
        res[i] = g[i] - fit[i]
        if (!drop[i]) total += res[i] * res[i]
      }
      spread = sqrt(total / used)
    }
    BEGIN { IGNORECASE = 1 }
    $2 == "=" && $1 ~ /^isf_kick[0-9]+_/ {
      k = $1; sub(/^isf_kick/, "", k); sub(/_.*$/, "", k)
      if ($1 ~ /_phase_rad$/) x[k] = $3
      if ($1 ~ /_charge_c$/) q[k] = $3
      if ($1 ~ /_dphi_rad$/) d[k] = $3
    }
    END {
      n = 0
      for (k in x) {
        if (!((k in q) && (k in d)) || !(q[k] > 0)) continue
        n++; g[n] = d[k] / q[k]; big[n] = (q[k] > 1.5 * small)
        b[n, 1] = 1
        for (h = 1; h <= 3; h++) { b[n, 2 * h] = cos(h * x[k]); b[n, 2 * h + 1] = sin(h * x[k]) }
      }
      solve()
      limit = 3 * spread; dropped = 0
      for (i = 1; i <= n; i++) if ((res[i] < 0 ? -res[i] : res[i]) > limit) { drop[i] = 1; dropped++ }
      if (dropped) solve()
      for (i = 1; i <= n; i++) {
        if (drop[i]) continue
        if (big[i]) { pb += g[i] * fit[i]; qb += fit[i] * fit[i] } else { ps += g[i] * fit[i]; qs += fit[i] * fit[i] }
      }
      linearity = (qb > 0 && qs > 0 && ps != 0) ? (pb / qb) / (ps / qs) : 0
      g0 = z[1] * z[1]
      for (h = 1; h <= 3; h++) gh[h] = (z[2 * h] ^ 2 + z[2 * h + 1] ^ 2) / 4
      printf "%.6e %.6e %.6e %.6e %.6e %d %.4f\n", g0, gh[1], gh[2], gh[3], sqrt(g0 + 2 * (gh[1] + gh[2] + gh[3])), used, linearity
    }' "$log"
}

# Edge noise of a chain held at its threshold. The white input noise over the chain's
# noise bandwidth, divided by the input slope, is the jitter of one edge. An edge a
# reference period is a sampled white phase, 2 (2 pi fref sigma)^2 / fref single-sided,
# and the flicker part moves the threshold slowly and passes as it is.
# Prints "white_rad2_hz flicker_rad2 edge_jitter_fs".
noise_edge() {
  local log=$1 tag=$2 fref=$3 bandwidth slope fit
  bandwidth=$(noise_figure "$log" ${tag}_noise_bandwidth_hz) || return 1
  slope=$(noise_figure "$log" ${tag}_in_slope_v_s) || return 1
  fit=$(noise_spectrum "$log" ${tag}_in_psd ${tag}_in_psd 1.01e7 | noise_fit) || return 1
  awk -v bandwidth="$bandwidth" -v slope="$slope" -v fref="$fref" -v fit="$fit" 'BEGIN {
    split(fit, part, " "); white = part[1]; flicker = part[2]; pi = 3.14159265358979
    if (slope < 0) slope = -slope
    if (!(bandwidth > 0) || !(slope > 0)) { print "error: no noise bandwidth or slope for the edge noise" > "/dev/stderr"; exit 1 }
    sigma = sqrt(white * bandwidth) / slope
    w = 2 * (2 * pi * fref * sigma) ^ 2 / fref
    k = (2 * pi * fref) ^ 2 * flicker / (slope * slope)
    printf "%.6e %.6e %.4f\n", w, k, sigma * 1e15 }'
}

# Oscillator phase noise from the differential ISF (harmonics 0 to 3), the tail pushing
# and the held tank's noise currents; see the Noise section of the model document.
# Takes the smaller kick's charge; prints "f2 f3 bias_f2 bias_f3 isf_rms_per_fc kicks_used
# linearity".
noise_oscillator() {
  local charge=$1 push fit lf harmonics bias
  push=$(noise_figure noise_isf.log isf_push_hz_per_a) || return 1
  fit=$(noise_isf_fit noise_isf.log "$charge") || return 1
  lf=$(paste <(noise_spectrum noise_tank.log tank_psd tank_held_p_psd 1.01e7) \
             <(noise_spectrum noise_tank.log tank_psd tank_held_n_psd 1.01e7) \
             <(noise_spectrum noise_tank.log tank_psd tank_held_sum_psd 1.01e7))
  [ "$(echo "$lf" | awk 'NF == 6' | wc -l)" -ge 5 ] || { echo "error: held tank spectra incomplete in noise_tank.log" >&2; return 1; }
  local diff_fit sum_fit
  diff_fit=$(echo "$lf" | awk '{ d = (2 * ($2 + $4) - $6) / 4; if (d < 0) d = 0; print $1, d }' | noise_fit) || return 1
  sum_fit=$(echo "$lf" | awk '{ print $1, $6 }' | noise_fit) || return 1
  harmonics=""
  local n value_p value_n
  for n in 1 2 3; do
    value_p=$(noise_figure noise_tank.log tank_h${n}_p_a2_hz) || return 1
    value_n=$(noise_figure noise_tank.log tank_h${n}_n_a2_hz) || return 1
    harmonics+=" $value_p $value_n"
  done
  # The tails' gate sits behind the tail filter (corner about 36 kHz), so the bias block's
  # part falls as 1/f^2 above it, which W + K/f cannot follow. It is bounded from 300 kHz
  # up, a decade under the loop's bandwidth. It reads high above that and low below it,
  # and through the loop it comes out above what the spectrum's own shape gives.
  bias=$(paste <(noise_spectrum noise_tank.log tank_psd tank_free_sum_psd 1.01e7) \
               <(noise_spectrum noise_tank.log tank_psd tank_held_sum_psd 1.01e7) \
    | awk '{ d = $2 - $4; if (d < 0) d = 0; print $1, d }' | noise_bound 3e5) || return 1
  awk -v push="$push" -v fit="$fit" -v dfit="$diff_fit" \
      -v sfit="$sum_fit" -v harm="$harmonics" -v bfit="$bias" 'BEGIN {
    pi = 3.14159265358979
    split(fit, g, " ")
    split(dfit, d, " "); split(sfit, s, " "); split(harm, h, " "); split(bfit, b, " ")
    cm = (2 * pi * push) ^ 2
    rf = 0
    for (n = 1; n <= 3; n++) rf += 2 * g[n + 1] * (h[2 * n - 1] + h[2 * n]) / 4
    f2 = (g[1] * d[1] + cm * s[1] + rf) / (4 * pi * pi)
    f3 = (g[1] * d[2] + cm * s[2]) / (4 * pi * pi)
    bf2 = push * push * b[1]
    bf3 = push * push * b[2]
    printf "%.6e %.6e %.6e %.6e %.6e %d %.4f\n", f2, f3, bf2, bf3, g[5] * 1e-15, g[6], g[7] }'
}

measure_noise() {
  local params=$1
  [ -n "$params" ] || { echo "error: measure_noise needs the parameter file" >&2; return 1; }
  [ -f "$params" ] || { echo "error: parameter file $params does not exist" >&2; return 1; }
  [ -e header.spice ] && [ -e netlist.spice ] && [ -e levels.spice ] || { echo "error: header.spice, netlist.spice or levels.spice missing in $PWD" >&2; return 1; }
  if grep -qE '^noise_' "$params"; then
    echo "error: $params already holds noise entries" >&2; return 1
  fi
  noise_decks=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
  [ -f .spiceinit ] || cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .spiceinit || return 1
  noise_cpu_total=0

  # Run settings. The pump runs at trim 10 (about 170 uA at typical), above the trims 1 to 8 that
  # the trim table holds, so its noise reads high against the loop's own trims.
  local fref=200e6 f_target=6e9 kick_q=2e-15 kick_count=20 kick_cycles=8 kick_steps=200 push_a=1e-6 cp_trim=10
  local vdd vctrl band
  vdd=$(awk '$1 == ".param" { for (i = 2; i <= NF; i++) if ($i ~ /^vdd=/) { sub(/^vdd=/, "", $i); print $i } }' header.spice | tail -n 1)
  [ -n "$vdd" ] || { echo "error: no vdd parameter in header.spice" >&2; return 1; }
  vctrl=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", 0.575 * v / 1.2 }')
  band=$(noise_band_hint "$params" "$vctrl" 6) || return 1
  cat > noise.params <<EOF2
* written by benches/blocks/noise.sh (measure_noise)
.param vctrl_v=$vctrl f_target=$f_target fref=$fref cp_trim=$cp_trim
.param kick_q=$kick_q kick_count=$kick_count kick_cycles=$kick_cycles kick_steps=$kick_steps push_a=$push_a
.param band_code=$band
EOF2

  # oscillator: band, pushing and kicks, then the held tank's noise in that band
  noise_deck noise_isf.sp || return 1
  local f0 failures
  failures=$(noise_figure noise_isf.log isf_failures) || return 1
  [ "${failures%%.*}" = 0 ] || { echo "error: $failures measurements of noise_isf.sp found nothing" >&2; return 1; }
  band=$(noise_figure noise_isf.log isf_band) || return 1
  f0=$(noise_figure noise_isf.log isf_f0_hz) || return 1
  cat >> noise.params <<EOF2
.param isf_f0=$f0
EOF2
  sed -i "s/^\.param band_code=.*/.param band_code=$band/" noise.params
  noise_deck noise_tank.sp || return 1
  noise_deck noise_cp.sp || return 1
  noise_deck noise_ref.sp || return 1
  noise_deck noise_div.sp || return 1
  local deck
  for deck in tank cp ref div; do
    failures=$(noise_figure noise_$deck.log ${deck}_failures) || return 1
    [ "${failures%%.*}" = 0 ] || { echo "error: $failures measurements of noise_$deck.sp found nothing" >&2; return 1; }
  done

  # pump: held vbn is the pump alone, the difference is the bias block's part
  local cp_fit bias_fit
  cp_fit=$(noise_spectrum noise_cp.log cp_psd cp_held_psd 1.01e7 | noise_fit) || return 1
  bias_fit=$(paste <(noise_spectrum noise_cp.log cp_psd cp_free_psd 1.01e7) <(noise_spectrum noise_cp.log cp_psd cp_held_psd 1.01e7) \
    | awk '{ d = $2 - $4; if (d < 0) d = 0; print $1, d }' | noise_fit) || return 1

  # reference and divider: jitter of an edge from the noise within the chain's bandwidth
  local ref_entries div_entries
  ref_entries=$(noise_edge noise_ref.log ref "$fref") || return 1
  div_entries=$(noise_edge noise_div.log div "$fref") || return 1

  # oscillator
  local vco_entries
  vco_entries=$(noise_oscillator "$kick_q") || return 1

  local cp_white cp_flicker cp_error bias_white bias_flicker bias_error ref_white ref_flicker ref_jitter
  local div_white div_flicker div_jitter vco_f2 vco_f3 bias_f2 bias_f3 isf_rms kicks_used linearity
  read -r cp_white cp_flicker cp_error <<< "$cp_fit"
  read -r bias_white bias_flicker bias_error <<< "$bias_fit"
  read -r ref_white ref_flicker ref_jitter <<< "$ref_entries"
  read -r div_white div_flicker div_jitter <<< "$div_entries"
  read -r vco_f2 vco_f3 bias_f2 bias_f3 isf_rms kicks_used linearity <<< "$vco_entries"

  {
    echo "# noise estimates from benches/blocks/noise.sh: .noise at operating points and oscillator charge kicks"
    echo "noise_ref_white_rad2_hz = $ref_white"
    echo "noise_ref_flicker_rad2 = $ref_flicker"
    echo "noise_div_white_rad2_hz = $div_white"
    echo "noise_div_flicker_rad2 = $div_flicker"
    echo "noise_cp_white_a2_hz = $cp_white"
    echo "noise_cp_flicker_a2 = $cp_flicker"
    echo "noise_bias_cp_white_a2_hz = $bias_white"
    echo "noise_bias_cp_flicker_a2 = $bias_flicker"
    echo "noise_vco_f2_rad2hz = $vco_f2"
    echo "noise_vco_f3_rad2hz2 = $vco_f3"
    echo "noise_bias_vco_f2_rad2hz = $bias_f2"
    echo "noise_bias_vco_f3_rad2hz2 = $bias_f3"
  } >> "$params"

  echo "noise_cp_fit_error = $cp_error"
  echo "noise_bias_cp_fit_error = $bias_error"
  echo "noise_ref_edge_jitter_fs = $ref_jitter"
  echo "noise_div_edge_jitter_fs = $div_jitter"
  echo "noise_isf_band = $band"
  echo "noise_isf_rms_rad_per_fc = $isf_rms"
  echo "noise_isf_kicks_used = $kicks_used"
  echo "noise_isf_linearity = $linearity"
  echo "noise_cpu_s = $noise_cpu_total"
}
