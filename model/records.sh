#!/usr/bin/env bash
# model records, outside CI (doc/records.md)
set -euo pipefail
ROOT=$(pwd)
CONFIG=${1:?configuration with the model bench}
SEED=${2:-7}
OUT=build/records
STDCELL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
export PATH=$ROOT/build/venv/bin:$PATH

# the model's parameters and start-up file (with its osdi) at tt
signoff sim "$CONFIG" model --corner tt --samples 0 --out $OUT/model
RUN=$ROOT/$OUT/model/spec/model/tt
test -f "$RUN/model.sp" && test -f "$RUN/init/.spiceinit"

# a deck: the run's header, the kit's cells, the model, then a body whose includes are inlined
# ($ROOT as signoff sets it)
deck() {
    local body=$1 folder=$2
    {
        echo "* model records: $body"
        echo ".include $RUN/header.spice"
        echo ".include $STDCELL"
        echo ".include $RUN/model.sp"
        sed -e '1d' "$body" | while IFS= read -r line; do
            case "$line" in
                ".include inc/"*) sed "s#\$ROOT#$ROOT#g" "benches/${line#.include }" ;;
                *) echo "$line" ;;
            esac
        done
    } > "$folder/run.sp"
}

# the code sequence
mkdir -p $OUT/sequence
python3 measure/records_seq.py sequence "$SEED" $OUT/sequence/sequence.inc
deck model/records.sp $OUT/sequence
(cd $OUT/sequence && SPICE_USERINIT_DIR=$RUN/init ngspice -b run.sp > run.log 2>&1)
python3 measure/records_seq.py check $OUT/sequence | tee $OUT/sequence/figures.txt

# the transistors' mismatch runs (the linearity bench, 20 samples at each corner), their weight
# spread, and the model's samples
signoff sim "$CONFIG" linearity -j "${JOBS:-3}" --out $OUT/linearity
mkdir -p $OUT/samples
python3 measure/records_mc.py spread $OUT/linearity/spec/linearity "$RUN" $OUT/samples | tee $OUT/samples/spread.txt
(cd $OUT/samples && SPICE_USERINIT_DIR=$RUN/init ngspice -b run.sp > run.log 2>&1)
python3 measure/records_mc.py dnl $OUT/linearity/spec/linearity $OUT/samples | tee $OUT/samples/figures.txt
