#!/bin/sh
# Stands in for ngspice in the tests: never finishes on its own.
exec sleep 30
