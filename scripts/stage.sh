#!/bin/sh
# ------------------------------------------------------------------------------
# stage.sh: runs one stage and prints its time
# ------------------------------------------------------------------------------
name=$1
shift
start=$(date +%s)
"$@"
status=$?
echo "stage time: $name: $(( $(date +%s) - start )) s (exit $status)"
exit $status
