#!/usr/bin/env bash
# Stand-in ngspice for the tests of checks/predict.py: ngspice -b DECK prints a canned output

# An offset deck is answered before any delay, so that the time-out test waits on the op and ac decks only.
if grep -q '^print vos_mv$' "$2"; then
    # 0.65 mV, the sign by the seed's parity
    seed=$(sed -n 's/^\.option seed=//p' "$2")
    [ "$seed" != "${PREDICT_FAILING_SEED:-}" ] || exit 1
    [ "$seed" = "${PREDICT_SILENT_SEED:-}" ] || echo "vos_mv = $(( seed % 2 ? 65 : -65 ))e-2"
    exit "${PREDICT_STATUS:-0}"
fi
[ -z "${PREDICT_DELAY:-}" ] || exec sleep "$PREDICT_DELAY"

# the auto-zeroed amplifier's core deck and benches, then the op-amp's op and ac decks
if grep -q '^XCORE ' "$2"; then
    cat "$PREDICT_CORE_OUTPUT"
elif grep -q '^print gain_db bandwidth_mhz' "$2"; then
    cat "$PREDICT_AMPLIFY_OUTPUT"
elif grep -q '^print offset_uv idd_ua' "$2"; then
    cat "$PREDICT_CYCLE_OUTPUT"
elif grep -q '^op$' "$2"; then
    cat "$PREDICT_OP_OUTPUT"
else
    cat "$PREDICT_AC_OUTPUT"
fi
exit "${PREDICT_STATUS:-0}"
