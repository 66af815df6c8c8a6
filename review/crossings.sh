#!/usr/bin/env bash
# The crossings (docs/review.md): each block's shortest bench at the corners of
# review/crossings.toml, two runs at a time, one ngspice thread each. Not part of CI.
# Prints each run's figures; the runs' folders are under build/crossings/.
set -u
cd "$(dirname "${BASH_SOURCE[0]}")/.."
corners="ss_hot ff_cold_low ff_hot_low ss_cold_high tt_wcs tt_bcs"
# bench and the VIN it runs at ('corner' = the corner's own VIN)
benches="review_clkdrv:corner core:0.5 threshold:corner review_ls_good:corner limiter_step:0.64"
jobs=()
for c in $corners; do
  for b in $benches; do jobs+=("$c ${b%%:*} ${b##*:}"); done
done
run() {
  set -- $1
  local at=()
  [ "$3" = corner ] || at=(--at "vdd=$3")
  signoff sim review/crossings.toml "$2" --corner "$1" "${at[@]}" --out "build/crossings/$2_$1" \
    > "build/crossings/$2_$1.log" 2>&1
  echo "== $2 at $1 (exit $?)"; grep -v '^Not a sign-off' "build/crossings/$2_$1.log"
}
export -f run
mkdir -p build/crossings
printf '%s\n' "${jobs[@]}" | xargs -P 2 -I{} bash -c 'run "{}"'
