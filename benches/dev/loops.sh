#!/bin/sh
# ============================================================================
# loops.sh : one line a loop from cmfb run logs
# ============================================================================
for f in "$@"; do
  echo "== $f"
  awk '/^loop:/{l=$0; sub(/^loop: /,"",l)} /^phase_margin_deg/{pm=$3} /^unity_gain_mhz/{fu=$3} /^dc_loop_gain_db/{printf "%-28s pm %7.2f  fu %8.3f MHz  dc %6.2f dB\n", l, pm, fu, $3; pm="nan"}
       /_unmuted =|_muted =/{print "  " $0}' "$f"
done
