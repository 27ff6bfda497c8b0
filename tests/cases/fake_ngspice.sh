#!/bin/sh
# Stand-in for ngspice in the characterisation tests
# FAKE_LOG names the log of a real run, which each mode spoils in its own way.
mode=$1
case $mode in
    fail)
        echo "fake ngspice: failing on purpose"
        exit 1 ;;
    empty)
        exit 0 ;;
    truncated)
        head -n 200 "$FAKE_LOG"
        exit 0 ;;
    garbled)
        sed '0,/^dc /s/^\(dc [^ ]* [^ ]* [^ ]* \)[^ ]*/\11.2.3e-5/' "$FAKE_LOG"
        exit 0 ;;
    *)
        echo "fake ngspice: unknown mode $mode"
        exit 2 ;;
esac
