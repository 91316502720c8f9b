#!/bin/sh
# ------------------------------------------------------------------------
# run_cosim.sh  run a d_cosim check deck from the project root
# ------------------------------------------------------------------------

# The deck loads build/jabsar_sar.so by a relative path, so ngspice must run
# from the project root. A deck that stops before its summary line fails,
# whatever the exit status.

set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=${1:?deck path}
log=$root/build/cosim_test.log

cd "$root" || exit 1
mkdir -p build
ngspice -b "$deck" > "$log" 2>&1 < /dev/null
status=$?
grep -E '^FAIL|^cosim_failures|passed, [0-9]+ failed' "$log"

if [ $status -ne 0 ] || ! grep -q '^cosim_failures = 0$' "$log"; then
    echo "cosim test failed, log in $log"
    exit 1
fi
echo "cosim test passed"
