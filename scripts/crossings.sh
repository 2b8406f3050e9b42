#!/bin/bash
# ==============================================================================
# crossings.sh   Shortest benches at the crossings of the ranges
# ==============================================================================
# Usage: bash scripts/crossings.sh RECORD OUT_FOLDER

set -u

record=${1:?usage: bash scripts/crossings.sh RECORD OUT_FOLDER}
out=${2:?usage: bash scripts/crossings.sh RECORD OUT_FOLDER}
config=scripts/crossings.toml

# ------------------------------------------------------------------ crossings
# name, corner and the settings that move it off its own supply or temperature

crossings=(
    "slow_cold   ss          vdd=1.62 temp=0"
    "fast_hot_lv ff          vdd=1.62 temp=85"
    "ss_rc_low   ss_rc_low"
    "ff_rc_high  ff_rc_high"
)

declare -A about=(
    [slow_cold]="ss transistors, R and C high, 1.62 V, 0 C"
    [fast_hot_lv]="ff transistors, R and C low, 1.62 V, 85 C"
    [ss_rc_low]="ss transistors, R and C low, 1.62 V, 0 C"
    [ff_rc_high]="ff transistors, R and C high, 1.98 V, 85 C"
)

benches=(loop bias pushing macro)

# ------------------------------------------------------------------ one bench
# The pushing bench steps the supply itself, so it is given no vdd.

run_bench() {
    local name=$1 corner=$2 bench=$3
    shift 3
    local options=()
    local setting
    for setting in "$@"; do
        if [[ $bench == pushing && $setting == vdd=* ]]; then
            continue
        fi
        options+=(--at "$setting")
    done
    if [[ $bench == macro ]]; then
        options+=(--samples 0 --at code=16 --at vtune=1.0)
    fi

    local folder=$out/$name/$bench
    mkdir -p "$out/$name"
    echo "signoff sim $config $bench --corner $corner ${options[*]} -j 1" > "$folder.command"
    /usr/bin/time -f "%U %S" -o "$folder.time" \
        signoff sim "$config" "$bench" --corner "$corner" "${options[@]}" -j 1 \
        --out "$folder" > "$folder.log" 2>&1
    echo $? > "$folder.status"
}

# Two lanes of crossings, one simulation each, so at most two run at once.
run_lane() {
    local entry
    for entry in "$@"; do
        read -r name corner extra <<< "${crossings[$entry]}"
        local bench
        for bench in "${benches[@]}"; do
            # shellcheck disable=SC2086
            run_bench "$name" "$corner" "$bench" $extra
        done
    done
}

# ------------------------------------------------------------------ runs

# Clear every result first, so a run that never starts cannot leave an old one
mkdir -p "$out" "$(dirname "$record")"
for entry in "${!crossings[@]}"; do
    read -r name corner extra <<< "${crossings[$entry]}"
    for bench in "${benches[@]}"; do
        rm -f "$out/$name/$bench".command "$out/$name/$bench".time "$out/$name/$bench".log "$out/$name/$bench".status
    done
done
commit=$(git rev-parse HEAD)
state=$(git status --porcelain --untracked-files=no | grep -q . && echo "with uncommitted changes" || echo "clean")

run_lane 0 3 &
lane_a=$!
run_lane 1 2 &
lane_b=$!
wait $lane_a $lane_b

# ------------------------------------------------------------------ record

failed=0
total=0
temporary=$record.partial
{
    echo "Aveloq crossings record"
    echo "======================="
    echo
    echo "Command:  make crossings"
    echo "Commit:   $commit ($state)"
    echo "Config:   $config"
    echo "Runs in:  $out"
    echo
    echo "The pushing bench steps VDD from 1.62 V to 1.98 V itself, so it is given"
    echo "no vdd. The macro runs at code 16 and VTUNE 1.0 V alone, and --at replaces"
    echo "every row's own code and vtune, so span_low, span_high and startup_tuning"
    echo "are judged at that point here and not at their own codes."
    echo
    for entry in "${!crossings[@]}"; do
        read -r name corner extra <<< "${crossings[$entry]}"
        echo "------------------------------------------------------------------------------"
        echo "$name   ${about[$name]}"
        echo "------------------------------------------------------------------------------"
        for bench in "${benches[@]}"; do
            folder=$out/$name/$bench
            if [[ ! -f $folder.status || ! -f $folder.time ]]; then
                echo
                echo "\$ $bench: no result, the run did not finish"
                failed=1
                continue
            fi
            status=$(cat "$folder.status")
            # time puts a line of its own ahead of the figures when the command fails
            read -r user kernel < <(tail -n 1 "$folder.time")
            seconds=$(awk -v user="$user" -v kernel="$kernel" 'BEGIN {printf "%.0f", user + kernel}')
            echo
            echo "\$ $(cat "$folder.command")"
            if [[ $seconds =~ ^[0-9]+$ ]]; then
                total=$((total + seconds))
                echo "exit $status, CPU $seconds s"
            else
                echo "exit $status, CPU time unreadable in $folder.time"
                failed=1
            fi
            cat "$folder.log"
            if [[ $status != 0 ]]; then
                failed=1
            fi
        done
        echo
    done
    echo "------------------------------------------------------------------------------"
    echo "Rows missed or not measured"
    echo "------------------------------------------------------------------------------"
    echo
    for entry in "${!crossings[@]}"; do
        read -r name corner extra <<< "${crossings[$entry]}"
        for bench in "${benches[@]}"; do
            if [[ -f $out/$name/$bench.log ]]; then
                grep -E '^row [^,]+, (missed|not measured)' "$out/$name/$bench.log" | sed "s/^/$name: /"
            fi
        done
    done
    echo
    echo "CPU time of every run: $total s"
} > "$temporary"
mv "$temporary" "$record"

if [[ $failed != 0 ]]; then
    echo "crossings.sh: at least one run failed or missed a row; see $record" >&2
    exit 1
fi
