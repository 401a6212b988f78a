#!/bin/sh
# A deliberate test bug: a stand-in for ngspice (installed as bin/ngspice
# of a bad-input case) that runs the real ngspice, then keeps only the first
# half of the lines of every waveform its deck writes (wrdata), as a file
# cut off at a row's end: the later times were never written.
here=$(cd "$(dirname "$0")" && pwd)
PATH=$(printf '%s' "$PATH" | tr ':' '\n' | grep -vxF "$here" | paste -sd: -)
export PATH
ngspice "$@" || exit $?
for deck; do :; done
for f in $(sed -n 's/^[[:space:]]*wrdata[[:space:]]\{1,\}\([^[:space:]]*\).*/\1/p' "$deck"); do
    n=$(wc -l < "$f")
    head -n $((n / 2)) "$f" > "$f.cut" && mv "$f.cut" "$f"
done
