#!/bin/sh
# Stands in for ngspice in the tests: writes the start of a log and dies.
log=""
while [ $# -gt 0 ]; do
    if [ "$1" = "-o" ]; then log=$2; shift; fi
    shift
done
printf 'Circuit: crash test\n\nDoing analysis at TEMP = 27.000000\n' > "$log"
exit 134
