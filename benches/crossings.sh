#!/usr/bin/env bash
# Runs benches once at the corner crossings that CI leaves out. The kit's passive corners are
# not a signoff parameter, so the two passive crossings rerun the deck that signoff wrote with
# its cornerRES and cornerCAP lines swapped.
set -euo pipefail
cd "$(dirname "$0")/.."
CONFIG=signoff/khamix.toml
OUT=build/crossings

post_of() {
  awk -v bench="$1" '
    /^\[\[bench\]\]/ { name = "" }
    /^name *=/ { gsub(/"/, "", $3); name = $3 }
    /^post *=/ && name == bench { sub(/^post *= *"/, ""); sub(/"$/, ""); print }
  ' "$CONFIG"
}

figures() {
  grep -hE '^[a-z_0-9]+ *= *[-+0-9.eE]+' "$@" || true
}

# bias_op reads the bias block's devices by name, which its extraction renumbers, so it runs
# on the schematic netlists, as the loss chain does
view_of() {
  if [ "$1" = bias_op ]; then echo --schematic; fi
}

swap_passives() {
  local bench=$1 base=$2 from=$3 to=$4 label=$5
  local folder=$OUT/$label/spec/$bench/$base
  # a missed row makes signoff exit non-zero; the figures are read below either way
  signoff sim "$CONFIG" "$bench" --corner "$base" -j 1 $(view_of "$bench") --out "$OUT/$label" > /dev/null || true
  sed -i -e "s/cornerRES.lib res_$from/cornerRES.lib res_$to/" \
         -e "s/cornerCAP.lib cap_$from/cornerCAP.lib cap_$to/" \
         -e "1s/res $from, cap $from/res $to, cap $to/" "$folder/run.sp"
  grep -q "res_$to" "$folder/run.sp"
  (cd "$folder" && SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 \
    ngspice -b run.sp > run.log 2>&1)
  if grep -qiE '^(error|.*fatal)' "$folder/run.log"; then
    echo "$bench $label: ngspice failed, see $folder/run.log"
    return 1
  fi
  local post
  post=$(post_of "$bench")
  {
    figures "$folder/run.log"
    if [ -n "$post" ]; then SIGNOFF_DIR=$folder $post; fi
  } | sed "s/^/$bench $label: /"
}

for bench in "$@"; do
  mkdir -p "$OUT"
  signoff sim "$CONFIG" "$bench" --corner ff_cold --at temp=85 --at vdd=1.08 -j 1 $(view_of "$bench") \
    --out "$OUT/ff_1v08_85c" > "$OUT/$bench.ff_1v08_85c.txt" || true
  grep -E "^$bench ff_cold" "$OUT/$bench.ff_1v08_85c.txt" | sed "s/ff_cold temp=85.0 vdd=1.08/ff_1v08_85c/"
  swap_passives "$bench" ff_cold bcs wcs ff_cold_wcs
  swap_passives "$bench" ss_cold wcs bcs ss_cold_bcs
done
