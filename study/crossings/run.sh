#!/usr/bin/env bash
# Crossings of the amplifier's corners

set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root" || exit 2
out=${1:-build/crossings}
jobs=2

if [[ -z ${PDK_ROOT:-} ]]; then
    echo "crossings: PDK_ROOT is not set" >&2
    exit 2
fi
export PDK=ihp-sg13g2

# Keep ngspice on one thread
# The decks set num_threads themselves, yet without this a run took about
# twice its real time in CPU time.
export OMP_NUM_THREADS=1

# Cases as name, runner, corner or crossing, and settings
# signoff sim sets vdd, temp and vdrain with --at, but the .lib sections only
# through a corner of the limits file, so ss with bcs passives and ff with wcs
# passives run through the sizing's own runner (lib/ladder/bench.tcl) instead.
cases=(
    "slow_cold         signoff slow_hot  temp=-40"
    "fast_hot_low      signoff fast_cold vdd=1.08 vdrain=1.8 temp=85"
    "ss_bcs            ladder  ss_bcs"
    "ff_wcs            ladder  ff_wcs"
    "slow_cold_high    signoff slow_hot  temp=-40 vdrain=2.2"
    "slow_hot_high     signoff slow_hot  vdrain=2.2"
    "slow_hot_vdd_high signoff slow_hot  vdd=1.32 vdrain=2.2"
    "ss_bcs_high       ladder  ss_bcs_high section=mos_ss temperature=85 rppd=bcs hbt=bcs supply=1.1"
    "fast_hot_high     signoff fast_cold temp=85"
)
benches=(sparam power)
figures_sparam="s21_mid_db bw_3db_ghz s11_max_db s22_max_db k_min"
figures_power="power_mw vdd_mw vddl_mw"

# Run one bench through the sizing's runner, printing name = value lines
# The setting, when given, goes to -setting as a Tcl dict of key value pairs.
run_ladder() {
    local bench=$1 crossing=$2 folder=$3
    shift 3
    CROSSING_ROOT=$root CROSSING_BENCH=$bench CROSSING_NAME=$crossing CROSSING_FOLDER=$folder \
        CROSSING_SETTING="${*//=/ }" tclsh <<'EOF'
lappend auto_path [file join $env(CROSSING_ROOT) lib]
package require ladder::bench
package require ladder::sparam
set options {}
if {$env(CROSSING_SETTING) ne ""} {
    set options [list -setting $env(CROSSING_SETTING)]
}
set bench $env(CROSSING_BENCH)
set folder $env(CROSSING_FOLDER)
if {[catch {::ladder::bench::run $env(CROSSING_ROOT) $bench.sp $env(CROSSING_NAME) $folder {*}$options} log]} {
    puts stderr $log
    exit 1
}
if {$bench eq "sparam"} {
    if {[catch {::ladder::sparam::post $folder} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines "\n"]
} else {
    puts $log
}
EOF
}

# Run one bench of one case and keep its figures
run_bench() {
    local name=$1 runner=$2 corner=$3 bench=$4
    shift 4
    local folder=$out/$name/$bench
    local start=$EPOCHREALTIME
    local status=0
    rm -rf "$folder"
    mkdir -p "$folder"

    # Call the runner
    if [[ $runner == signoff ]]; then
        local at=()
        for setting in "$@"; do
            at+=(--at "$setting")
        done
        echo "signoff sim signoff/dist_amp.toml $bench --schematic --corner $corner --samples 0 -j 1 --out $folder/signoff ${at[*]}" \
            > "$folder/command"
        signoff sim signoff/dist_amp.toml "$bench" --schematic --corner "$corner" --samples 0 -j 1 \
            --out "$folder/signoff" "${at[@]}" > "$folder/output" 2>&1 || status=$?
    else
        local setting=""
        if (($#)); then
            setting=" -setting {${*//=/ }}"
        fi
        echo "::ladder::bench::run $root $bench.sp $corner $folder/ladder$setting" > "$folder/command"
        run_ladder "$bench" "$corner" "$folder/ladder" "$@" > "$folder/output" 2>&1 || status=$?
    fi
    local seconds
    seconds=$(awk -v start="$start" -v end="$EPOCHREALTIME" 'BEGIN {printf "%.1f", end - start}')
    echo "$seconds" > "$folder/seconds"
    if ((status != 0)); then
        echo "crossings: $name $bench failed (exit $status) after $seconds s, see $folder/output" | tee "$folder/failed" >&2
        tail -n 5 "$folder/output" | sed 's/^/    /' >&2
        return 1
    fi

    # Take the figures from the bench's line of signoff or the runner's lines
    # signoff prints the bench as "BENCH CORNER [SETTINGS]: name=value, ...".
    if [[ $runner == signoff ]]; then
        grep -E "^$bench $corner[^:]*: " "$folder/output" | grep -v ' mismatch: ' \
            | sed 's/^[^:]*: //' | tr ',' '\n' | sed 's/^ *//' > "$folder/figures"
    else
        grep -E '^[a-z0-9_]+ = ' "$folder/output" | sed 's/ = /=/' > "$folder/figures"
    fi
    local wanted=figures_$bench
    for figure in ${!wanted}; do
        local value
        value=$(grep -E "^$figure=" "$folder/figures" | tail -n 1 | cut -d= -f2)
        if ! [[ $value =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; then
            echo "crossings: $name $bench printed no number for $figure, see $folder/output" | tee "$folder/failed" >&2
            return 1
        fi
    done
    echo "crossings: $name $bench done in $seconds s"
}

# Run both benches of one case
run_case() {
    local name=$1 runner=$2 corner=$3
    shift 3
    for bench in "${benches[@]}"; do
        echo "crossings: $name $bench started"
        run_bench "$name" "$runner" "$corner" "$bench" "$@" || return 1
    done
}

# Read the rows' limits from the specification
limits=$(python3 - <<'EOF'
import tomllib
with open("signoff/dist_amp.limits.toml", "rb") as file:
    rows = {row["name"]: row for row in tomllib.load(file)["spec"]}
for name, figure in [("s21_mid", "s21_mid_db"), ("bw_3db", "bw_3db_ghz"), ("s11_max", "s11_max_db"),
                     ("s22_max", "s22_max_db"), ("k_min", "k_min"), ("power", "power_mw")]:
    print(name, figure, rows[name].get("min", "-"), rows[name].get("max", "-"))
EOF
) || { echo "crossings: cannot read the limits from signoff/dist_amp.limits.toml" >&2; exit 2; }

# Start the cases, two at a time
mkdir -p "$out"
commit=$(git rev-parse --short HEAD 2>/dev/null || echo unknown)
if [[ -n $(git status --porcelain --untracked-files=no 2>/dev/null) ]]; then
    commit="$commit with changes"
fi
echo "crossings: ${#cases[@]} cases into $out at commit $commit, $jobs at a time"
for line in "${cases[@]}"; do
    read -r -a words <<< "$line"
    while (($(jobs -rp | wc -l) >= jobs)); do
        wait -n
    done
    run_case "${words[@]}" &
done
wait

# Print a line for each case, with the rows that it misses
failed=0
results=$out/results.txt
{
    echo "# bash study/crossings/run.sh at commit $commit"
    printf '%-18s %8s %8s %8s %8s %7s %9s %8s %8s  %s\n' case s21_dB bw_GHz s11_dB s22_dB k power_mW vdd_mW vddl_mW misses
} > "$results"
for line in "${cases[@]}"; do
    read -r -a words <<< "$line"
    name=${words[0]}
    declare -A value=()
    for bench in "${benches[@]}"; do
        folder=$out/$name/$bench
        if [[ ! -f $folder/seconds || -f $folder/failed ]]; then
            echo "crossings: $name has no figures from $bench" >&2
            failed=1
            continue 2
        fi
        while IFS='=' read -r key number; do
            value[$key]=$number
        done < "$folder/figures"
    done
    misses=$(while read -r row figure least most; do
        awk -v x="${value[$figure]}" -v least="$least" -v most="$most" -v row="$row" \
            'BEGIN {if ((least != "-" && x < least) || (most != "-" && x > most)) print row}'
    done <<< "$limits" | paste -sd, -)
    printf '%-18s %8.2f %8.2f %8.2f %8.2f %7.3f %9.2f %8.2f %8.2f  %s\n' "$name" \
        "${value[s21_mid_db]}" "${value[bw_3db_ghz]}" "${value[s11_max_db]}" "${value[s22_max_db]}" \
        "${value[k_min]}" "${value[power_mw]}" "${value[vdd_mw]}" "${value[vddl_mw]}" "${misses:-none}" >> "$results"
    unset value
done
cat "$results"
if ((failed)); then
    echo "crossings: FAILED, some benches did not run or printed no figures" >&2
    exit 1
fi
echo "crossings: every case ran, the table is in $results"
