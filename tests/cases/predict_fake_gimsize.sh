#!/usr/bin/env bash
# Stand-in gimsize for the tests of checks/predict.py: size copies canned predictions into the --out folder, with a
# sizes file; write checks that both of its files exist
out=
while [ "${1#--}" != "$1" ]; do
    [ "$1" != --out ] || out=$2
    shift 2
done
case $1 in
    size)
        if [ -n "${PREDICT_GIMSIZE_FAILURE:-}" ]; then
            echo "gimsize: $PREDICT_GIMSIZE_FAILURE" >&2
            exit 1
        fi
        [ -f "$2" ] || { echo "gimsize: specification $2 is missing" >&2; exit 1; }
        [ -n "${PREDICT_GIMSIZE_SILENT:-}" ] && exit 0
        cp "$PREDICT_VARIANT_PREDICT" "$out/two_stage_opamp.predict"
        printf 'block two_stage_opamp\nend\n' > "$out/two_stage_opamp.sizes"
        ;;
    write)
        [ -f "$2" ] && [ -f "$3" ]
        ;;
    *)
        exit 2
        ;;
esac
