#!/usr/bin/env bash
# ============================================================================
# fake_ngspice.sh
# Stand-in for ngspice in the sizing tests
# ============================================================================
# HX_NGSPICE="bash tests/cases/sizing/fake_ngspice.sh MODE" makes the
# sizing script call this instead of ngspice, with -b DECK after MODE.
mode=$1
case $mode in
    error)   echo "Error: unknown subckt: npn13G2" ;;
    exit)    echo "ngspice stopped"; exit 3 ;;
    silent)  echo "Note: no analysis was run" ;;
    garbled) printf '@ t0\nvbe1 = 0.72x\nvbe2 = 0.66\n' ;;
    *)       echo "fake_ngspice.sh: no mode '$mode'" >&2; exit 2 ;;
esac
