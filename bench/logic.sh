#!/bin/sh
# run by signoff from the project's root, with the run's own folder in SIGNOFF_DIR
set -eu

run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
root=$(pwd)

fail() {
    echo "logic: $1" >&2
    exit 1
}

make -s logic > "$run/make.log" 2>&1 || fail "the build failed, see $run/make.log"

# self-checking bench: the deck, its co-simulation and its model in the run's own folder
cp bench/logic.sp build/logic/cusp_wake_cosim.vvp build/model/cusp_receiver.osdi "$run/"
printf 'set num_threads=1\nosdi cusp_receiver.osdi\n' > "$run/.spiceinit"
(cd "$run" && ngspice -b logic.sp > ngspice.log 2>&1 < /dev/null) \
    || fail "ngspice failed, see $run/ngspice.log"

# ngspice goes on without the co-simulation when vvp cannot load it
if grep -i -E 'error|unable to open|mismatched' "$run/ngspice.log" > /dev/null; then
    fail "ngspice reported an error, see $run/ngspice.log"
fi

# vccd as in the deck; EN on the second clock edge after the release, HOLD 32 edges after EN's
python3 "$root/tools/logic_check.py" "$run/logic.txt" --vccd 1.8 --sync-edges 2 --hold-cycles 32 \
    > "$run/check.log" || fail "the waveform check failed, see $run/check.log"

# reset test
vvp -n build/logic/cusp_wake_reset.vvp > "$run/reset.log" 2>&1 \
    || fail "the reset test failed, see $run/reset.log"
figure=$(grep -E '^unknown_outputs = [0-9]+$' "$run/reset.log") \
    || fail "the reset test gave no count of unknown outputs, see $run/reset.log"
[ "$(echo "$figure" | wc -l)" -eq 1 ] || fail "the reset test gave more than one count, see $run/reset.log"

grep -v -E '^failures = ' "$run/check.log" || true
grep -E '^unknown ' "$run/reset.log" | head -n 20 || true
grep -E '^failures = [0-9]+$' "$run/check.log" || fail "the waveform check gave no count, see $run/check.log"
echo "$figure"
