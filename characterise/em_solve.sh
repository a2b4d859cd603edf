#!/usr/bin/env bash
# ==========================================================================
# em_solve.sh   Draws, measures and field-solves one spiral cell
# ==========================================================================
# Arguments: one line of characterise/em_cells.tcl. Needs EM_PYTHON (the
# Python of the field solver's virtual environment), PYTHON_EXE, PDK_ROOT,
# EM_RANKS, EM_CELLSIZE and EM_RUNS. A case that reads and whose
# geometry, set and ground match is kept, so a solve is reused wherever
# the geometry recurs.

set -euo pipefail
case_file=$1 short_file=$2 name=$3 turns=$4 width=$5 space=$6 diameter=$7 lead=$8 ground=$9 set=${10}
folder=$EM_RUNS/$name

# The ports' short standard, once for each lead metal, width, space and
# ground; the last cell to need it solves it
solve_short() {
    [[ -f $short_file ]] && return 0
    echo "em: $name: solving the short standard $short_file"
    OMP_NUM_THREADS=1 "$EM_PYTHON" characterise/palace_spiral.py "$folder/$name.gds" "$name" -rule "$folder/rule.txt" \
        -ground "$ground" -set short -out "$short_file" -work "$folder/short" -ranks "$EM_RANKS" \
        -cellsize "$EM_CELLSIZE" -short >"$folder/short.log" 2>&1 || { tail -20 "$folder/short.log"; exit 1; }
}

kept=0
if "$EM_PYTHON" characterise/em_cases.py kept "$case_file" "$name" "$turns" "$width" "$space" "$diameter" "$lead" \
    "$ground" "$set" >/dev/null; then
    echo "em: $name: kept $case_file"
    kept=1
    [[ ! -f $short_file ]] || exit 0
fi

# Cell from the generator in its own run folder, and its geometry as the
# device rule measures it (rule.txt, its --features report)
EM_FEATURES=$EM_RUNS characterise/em_features.sh "$@" >/dev/null

if [[ $kept == 0 ]]; then
    echo "em: $name: solving on $EM_RANKS ranks"
    OMP_NUM_THREADS=1 "$EM_PYTHON" characterise/palace_spiral.py "$folder/$name.gds" "$name" -rule "$folder/rule.txt" \
        -ground "$ground" -set "$set" -out "$case_file" -work "$folder/palace" -ranks "$EM_RANKS" \
        -cellsize "$EM_CELLSIZE" >"$folder/solve.log" 2>&1 || { tail -20 "$folder/solve.log"; exit 1; }
    tail -1 "$folder/solve.log"
fi
solve_short
