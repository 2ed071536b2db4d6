#!/usr/bin/env bash
# model bench (doc/model.md)
set -euo pipefail
ROOT=$(pwd)
DIR=${SIGNOFF_DIR:?no run folder}
STDCELL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
# measurements: numpy and scipy from the project's venv
export PATH=$ROOT/build/venv/bin:$PATH
PY=python3

# a deck in its own folder: signoff's header and cells, the kit's cells, then a bench's body with
# its includes made absolute; the bench's own copy of the IP (a .include of ip/) is dropped, and
# what stands in its place comes after the cells (the top without its includes, or the model)
deck() {
    local name=$1 body=$2 dut=$3
    mkdir -p "$DIR/$name"
    {
        echo "* model bench: $name ($body)"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $STDCELL"
        echo "$dut"
        sed -e '1d' -e "s#^\.include inc/#.include $ROOT/benches/inc/#" -e '/^\.include \.\.\/ip\//d' "$body"
    } > "$DIR/$name/run.sp"
}
# a run fails on ngspice's exit status here, on an error in its log in measure/model_fit.py and
# measure/model.py
run() {
    (cd "$DIR/$1" && ngspice -b run.sp > run.log 2>&1) || { echo "error: ngspice failed in $1 (run.log)" >&2; exit 1; }
}


# the top without its includes (its blocks come from signoff's cells)
grep -v '^\.include' ip/olegrayladder.sp > "$DIR/top.sp"
TOP=".include $DIR/top.sp"

# transistors: the core alone, 128 codes at LAD
deck core benches/core_dc.sp ""
# the buffer's loop (Tian probe) at codes 0, 64, 127, and its offset
deck loop benches/stability.sp ""
# the buffer's slew: a large step
deck slew model/slew.sp ""
# the whole circuit at OUT, 128 codes, no mismatch
deck top benches/linearity.sp "$TOP"
# the whole circuit's steps 63 -> 64 and jumps 0 -> 127
deck settle benches/settling.sp "$TOP"
for name in core loop slew top settle; do run $name; done

# the model's parameters from the blocks
$PY measure/model_fit.py "$DIR"

# the model, compiled from its source, run at the same corner
openvaf model/olegrayladder.va -o "$DIR/olegrayladder.osdi" > "$DIR/openvaf.log" 2>&1 || { cat "$DIR/openvaf.log" >&2; exit 1; }
mkdir -p "$DIR/init"
{ cat "${SPICE_USERINIT_DIR:?no ngspice start-up folder}/.spiceinit"; echo "osdi $DIR/olegrayladder.osdi"; } > "$DIR/init/.spiceinit"
export SPICE_USERINIT_DIR=$DIR/init
MODEL=".include $DIR/model.sp"
deck mdc model/model_dc.sp "$MODEL"
deck msettle benches/settling.sp "$MODEL"
for name in mdc msettle; do run $name; done

# the model against the transistors
$PY measure/model.py "$DIR"
