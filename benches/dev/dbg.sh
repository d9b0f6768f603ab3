#!/bin/sh
# ============================================================================
# dbg.sh : rerun a sign-off run deck with extra control lines
# ============================================================================
# usage: dbg.sh RUNDIR EXTRA   (EXTRA replaces the deck's closing .endc)
set -e
cd "$1"
python3 - "$2" <<'PY'
import sys
s = open("run.sp").read()
i = s.rindex(".endc")
open("dbg.sp", "w").write(s[:i] + open(sys.argv[1]).read() + s[i + 5:])
PY
cp ../../../spice/.spiceinit . 2>/dev/null || true
ngspice -b dbg.sp 2>&1 | grep -E "^[mp][0-9]|^(v|@)|= " | tail -40
