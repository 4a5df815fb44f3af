#!/bin/sh
# ------------------------------------------------------------------------------
# fake_ngspice.sh: stands in for ngspice in tests
# ------------------------------------------------------------------------------
# Prints the file named by ELRIG_FAKE_LOG as its log and exits with
# ELRIG_FAKE_STATUS, whatever deck it is given.

if [ "$1" = "-v" ]; then
    echo "** ngspice-0 : stand-in for tests"
    exit 0
fi

if [ -n "$ELRIG_FAKE_LOG" ]; then
    cat "$ELRIG_FAKE_LOG"
fi
exit "${ELRIG_FAKE_STATUS:-0}"
