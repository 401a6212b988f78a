#!/bin/sh
# A deliberate test bug: a stand-in for ngspice (installed as bin/ngspice
# of a bad-input case) that runs the real ngspice, then cuts every waveform
# its deck writes (wrdata) in the middle of a row: the first half of the
# lines, then half of the next line's characters.
here=$(cd "$(dirname "$0")" && pwd)
PATH=$(printf '%s' "$PATH" | tr ':' '\n' | grep -vxF "$here" | paste -sd: -)
export PATH
ngspice "$@" || exit $?
for deck; do :; done
for f in $(sed -n 's/^[[:space:]]*wrdata[[:space:]]\{1,\}\([^[:space:]]*\).*/\1/p' "$deck"); do
    n=$(wc -l < "$f")
    head -n $((n / 2)) "$f" > "$f.cut"
    row=$(sed -n "$((n / 2 + 1))p" "$f")
    printf '%s' "$row" | cut -c 1-$((${#row} / 2)) >> "$f.cut"
    mv "$f.cut" "$f"
done
