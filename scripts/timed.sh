#!/bin/sh
# ----------------------------------------------------------------------------
# timed.sh
# One step of make check with its time
# ----------------------------------------------------------------------------

name=$1
shift
started=$(date +%s)
echo "==== $name at $(date +%T)"
"$@"
status=$?
echo "==== $name took $(( $(date +%s) - started )) s"
exit $status
