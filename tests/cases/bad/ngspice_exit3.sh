#!/bin/sh
# A deliberate test bug: a stand-in for ngspice (installed as bin/ngspice
# of a bad-input case) that runs the real ngspice to the end, files and all,
# then exits with status 3, as a run that crashed on its way out would.
here=$(cd "$(dirname "$0")" && pwd)
PATH=$(printf '%s' "$PATH" | tr ':' '\n' | grep -vxF "$here" | paste -sd: -)
export PATH
ngspice "$@"
exit 3
