#!/bin/sh
set -e
here=$(cd "$(dirname "$0")" && pwd)
old=$1 old_templates=$2 new=$3 new_templates=$4 cell=$5 work=$6

# one cell with each binary, one core each
for side in old new; do
  eval binary=\$$side templates=\$${side}_templates
  "$binary" char --corner tt --cells "$cell" --jobs 1 --templates "$templates" --build "$work/$side" \
    --lib-dir "$work/$side/lib" --report-dir "$work/$side/reports" > "$work/$side.log" 2>&1
done

# the new tables against the old binary's full dense sweeps
decks=$(grep -l "every arc and output edge" "$work"/old/cache/*.deck)
python3 "$here/dense_check.py" "$work"/new/lib/*.lib $decks
