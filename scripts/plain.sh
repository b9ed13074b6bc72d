#!/usr/bin/env bash
# One plain ngspice run of a built bench deck, with its seed: scripts/plain.sh DECK RUNDIR SEED
set -u
if [ $# -ne 3 ]; then
    echo "usage: scripts/plain.sh DECK RUNDIR SEED" >&2
    exit 2
fi
deck=$1
run=$2
seed=$3
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
spiceinit=$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit

[ -r "$deck" ] || { echo "plain: $deck: no such deck" >&2; exit 1; }
[ -r "$spiceinit" ] || { echo "plain: $spiceinit: no such file" >&2; exit 1; }
[[ "$seed" =~ ^[1-9][0-9]*$ ]] || { echo "plain: seed '$seed' is not a positive whole number" >&2; exit 1; }
if grep -qiE '^[[:space:]]*\.options?[[:space:]].*\bseed[[:space:]]*=|^[^*]*\bsetseed\b' "$deck"; then
    echo "plain: $deck carries a seed of its own" >&2
    exit 1
fi

# the seed follows the title line
mkdir -p "$run" || exit 1
rm -f "$run/deck.spice" "$run/ngspice.out"
cp "$spiceinit" "$run/.spiceinit"
{ head -n 1 "$deck"; echo ".option seed=$seed"; tail -n +2 "$deck"; } > "$run/deck.spice"

(cd "$run" && timeout 600 ngspice -b deck.spice > ngspice.out 2>&1)
status=$?
cat "$run/ngspice.out"
if [ $status -ne 0 ]; then
    echo "plain: ngspice exit $status in $run" >&2
    exit 1
fi
# The circuit line repeats the deck's title and path, which may hold any word. ngspice warns when a step of
# its operating-point search fails, and a later step or the transient's own operating point can still
# succeed, so warnings and notes are passed over; a search that fails in the end is an error line.
if grep -vE '^(Circuit|Warning|Note):' "$run/ngspice.out" | grep -qiE 'error|is not available|no such vector|aborted|failed'; then
    echo "plain: ngspice reported an error in $run" >&2
    exit 1
fi
