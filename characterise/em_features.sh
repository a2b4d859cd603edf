#!/usr/bin/env bash
# ==========================================================================
# em_features.sh   Draws one spiral cell and reports what the device rule measures
# ==========================================================================
# Arguments: one line of characterise/em_cells.tcl. Needs PDK_ROOT,
# EM_FEATURES (the folder of the cells' run folders) and a Python with the
# klayout module, PYTHON_EXE or else python3. Prints
# one line, 'cell NAME' and the device rule's --features line of the cell,
# which characterise/em_fit.py reads; one line, so that cells measured at
# once do not interleave. characterise/em_solve.sh draws each cell to solve
# through it, in the cell's run folder.

set -euo pipefail
name=$3 turns=$4 width=$5 space=$6 diameter=$7 lead=$8
folder=$EM_FEATURES/$name
rm -rf "$folder"
mkdir -p "$folder"
options="-turns $turns -width $width -space $space -diameter $diameter"
[[ $lead == - ]] || options="$options -lead $lead"
printf 'source layout/spiral.tcl\nspiral::write %s {%s} {%s}\n' "$name" "$folder" "$options" > "$folder/draw.tcl"
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" "$folder/draw.tcl" \
    </dev/null >"$folder/draw.log" 2>&1 || { cat "$folder/draw.log" >&2; exit 1; }
[[ -s $folder/$name.gds ]] || { cat "$folder/draw.log" >&2; echo "em_features: $name: no GDS was written" >&2; exit 1; }
"${PYTHON_EXE:-python3}" extract/spiral_rule.py "$folder/$name.gds" --cell "$name" --features >"$folder/rule.txt"
[[ $(wc -l < "$folder/rule.txt") == 1 ]] || { cat "$folder/rule.txt" >&2; echo "em_features: $name: not one spiral" >&2; exit 1; }
printf 'cell %s %s\n' "$name" "$(cat "$folder/rule.txt")"
