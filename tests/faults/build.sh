#!/bin/sh
# Rebuild one model in a fault's copy and keep the file that the build wrote. The build checks each file
# after writing it and exits 2 when the checker objects, as it does for most planted faults, and the
# sign-off rows must then judge that file. A build that writes no file still fails.
set -u
cell=$1
model=build/models/$(echo "$cell" | tr '[:upper:]' '[:lower:]').ibs
rm -f "$model"
python -m inbisfit build "$cell" --out build --cache build/cache --no-surrogate
status=$?
if [ "$status" -ne 0 ] && [ "$status" -ne 2 ]; then
    exit "$status"
fi
test -f "$model"
