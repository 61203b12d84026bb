#!/usr/bin/env bash
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT is not set}"
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

bench_dir=$(cd "$(dirname "$0")" && pwd)
run_dir=$(mktemp -d)
corners="ss:-40 ss:125 ff:-40 ff:125"

# KIT SETUP
mkdir -p "$run_dir/sky130" "$run_dir/ihp"
cp "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" "$run_dir/sky130/.spiceinit"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run_dir/ihp/.spiceinit"

# ONE CORNER
run_corner() {
  local kit=$1 corner=$2 temperature=$3 held=${4:-}
  local name=${corner}_${temperature/-/m}
  local deck=$run_dir/$kit/$name.sp
  sed -e "s|\$PDK_ROOT|$PDK_ROOT|g" -e "s|^\(\.lib .*[ _]\)tt\$|\1$corner|" \
    "$bench_dir/tail_bias_$kit.sp" > "$deck"
  (cd "$run_dir/$kit" &&
    ngspice -b -D temperature="$temperature" ${held:+-D held="$held"} "$name.sp") \
    > "$run_dir/$kit/$name.log" 2>&1
  awk -v prefix="${kit}_" -v name="$name" \
    '$2 == "=" && ($1 == "vgate" || $1 == "id") { print prefix $1 "_" name " = " $3 }' \
    "$run_dir/$kit/$name.log"
}

# ALL CORNERS
for kit in sky130 ihp; do
  figures=$(run_corner "$kit" tt 27)
  held=$(awk '$1 ~ /_vgate_tt_27$/ { print $3 }' <<< "$figures")
  [ -n "$held" ] || { echo "$kit: no gate voltage found at tt 27 C, see $run_dir/$kit" >&2; exit 1; }
  for entry in $corners; do
    figures+=$'\n'$(run_corner "$kit" "${entry%%:*}" "${entry#*:}" "$held")
  done
  echo "$figures"
  echo "${kit}_vgate_held = $held"
  awk '$1 ~ /_id_/ { id = $3 + 0; if (min == "" || id < min) min = id; if (id > max) max = id }
    END { printf "%s_id_ratio = %.2f\n", prefix, max / min }' prefix="$kit" <<< "$figures"
done
echo "run folder = $run_dir"
