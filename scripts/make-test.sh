#!/usr/bin/env bash
# make test: `make -k check` (every gate that can run, runs), then the test
# runner, whose last line is "N passed, N failed".  A script rather than a
# recipe calling $(MAKE), so that `make -n test` stays a dry run.
#   NL_JOBS=N bash scripts/make-test.sh
set -u
cd "$(dirname "$0")/.."
jobs=${NL_JOBS:-1}
s=$(date +%s)
make -k -j"$jobs" check || true
NL_MAKE_SECONDS=$(( $(date +%s) - s )) NL_JOBS=$jobs exec tclsh tests/run.tcl
