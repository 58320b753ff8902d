#!/usr/bin/env bash
# rx_ctrl through ORFS on ihp-sg13g2, then OpenSTA at the slow and fast corners: flow/run.sh [out]
#
# The routed design is built from the sources in out/orfs at every call, and the wall and CPU figures are
# those of that build. The timing reports and the figures go to out (the bench's folder under signoff, or
# build/flow).
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
work=$out/orfs
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

fail() { echo "flow: $*" >&2; exit 1; }

figure() {
    [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $1 (read '$2')"
    echo "$1 = $2"
}

metric() {
    python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))[sys.argv[2]])' "$1" "$2" 2>/dev/null || true
}

[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS in $FLOW_HOME"
rm -rf "$work"
mkdir -p "$work"
results=$work/results/ihp-sg13g2/rx_ctrl/base
reports=$work/reports/ihp-sg13g2/rx_ctrl/base
logs=$work/logs/ihp-sg13g2/rx_ctrl/base
started=$(date +%s.%N)

# tracks on the cells' grid of 0.48 um sites and 0.42 um row tracks
cat > "$work/make_tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

# synthesis to extraction; a make that runs this script in parallel passes its job server down in MAKEFLAGS,
# and ORFS's makefile stops on a missing floorplan SDC under it
unset MAKEFLAGS MFLAGS MAKELEVEL
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    > "$work/flow.log" 2>&1 || { tail -n 20 "$work/flow.log" >&2; fail "ORFS stopped, see $work/flow.log"; }

# the build's wall and CPU time, ORFS and its children
times > "$work/times.txt"
wall=$(awk -v start="$started" -v end="$(date +%s.%N)" 'BEGIN { printf "%.0f\n", end - start }')

# timing, one corner a session
for corner in slow fast; do
    case $corner in
        slow) liberty=sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    sta -no_init -no_splash -exit /dev/stdin > "$out/sta_$corner.log" 2>&1 <<EOF || fail "OpenSTA stopped at $corner, see $out/sta_$corner.log"
read_liberty $FLOW_HOME/platforms/ihp-sg13g2/lib/$liberty
read_verilog $results/6_final.v
link_design rx_ctrl
read_sdc $root/flow/rx_ctrl.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
read_spef $results/6_final.spef
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
foreach {check flag} {setup -max hold -min} {
  set slack [worst_slack \$flag]
  if {abs(\$slack) > 1e3} { error "no constrained \$check path" }
  puts "\${check}_slack = [format %.3f \$slack]"
}
EOF
    for check in setup hold; do
        figure "${check}_slack_${corner}_ns" "$(sed -n "s/^${check}_slack = //p" "$out/sta_$corner.log")"
    done
done | tee "$out/slack.txt"

for check in setup hold; do
    figure "${check}_slack_ns" "$(sed -n "s/^${check}_slack_[a-z]*_ns = //p" "$out/slack.txt" | sort -g | head -n 1)"
done

# detailed route and cells
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed-route report in $reports"
figure route_violations "$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)"
figure cells "$(metric "$logs/6_report.json" finish__design__instance__count__stdcell)"
figure area_um2 "$(metric "$logs/6_report.json" finish__design__instance__area__stdcell)"

# the build's wall and CPU time, ORFS and its children
figure wall_s "$wall"
figure cpu_s "$(awk 'NR == 2 { split($1, user, /[ms]/); split($2, kernel, /[ms]/)
    printf "%.0f", 60 * (user[1] + kernel[1]) + user[2] + kernel[2] }' "$work/times.txt")"
