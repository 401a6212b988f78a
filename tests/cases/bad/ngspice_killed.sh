#!/bin/sh
# A deliberate test bug: a stand-in for ngspice (installed as bin/ngspice
# of a bad-input case) that runs the real ngspice with its output held back,
# writes the first half of that output, then kills itself with SIGKILL: the
# waveforms are on disk, the run was killed.
here=$(cd "$(dirname "$0")" && pwd)
PATH=$(printf '%s' "$PATH" | tr ':' '\n' | grep -vxF "$here" | paste -sd: -)
export PATH
log=$(mktemp ngspice.held.XXXXXX)
ngspice "$@" > "$log" 2>&1
n=$(wc -l < "$log")
head -n $((n / 2)) "$log"
rm -f "$log"
kill -9 $$
