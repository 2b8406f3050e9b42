#!/bin/bash
# ==============================================================================
# sweep.sh   Span of codes 0 and 31 over every recorded condition
# ==============================================================================
# Usage: bash scripts/sweep.sh RECORD OUT_FOLDER [CORES]

set -u

record=${1:?usage: bash scripts/sweep.sh RECORD OUT_FOLDER [CORES]}
out=${2:?usage: bash scripts/sweep.sh RECORD OUT_FOLDER [CORES]}
cores=${3:-2}
config=scripts/sweep.toml
corners=ss_rc_high,ss_rc_low,tt_rc_high,tt_rc_low,ff_rc_high,ff_rc_low
target=403.5

# ------------------------------------------------------------------ runs

command=(signoff sim "$config" span --corner "$corners" --at vdd=1.62,1.98 --at temp=0,85
         --at code=0,31 --at vtune=0.8,1.0,1.2 -j "$cores" --out "$out")
# SWEEP_REPORT=1 writes the record again from the last run's log
mkdir -p "$out" "$(dirname "$record")"
if [[ ${SWEEP_REPORT:-0} == 1 ]]; then
    for file in "$out.log" "$out.status" "$out.time" "$out.commit"; do
        [[ -f $file ]] || { echo "sweep.sh: no $file to report from" >&2; exit 1; }
    done
    status=$(cat "$out.status")
else
    rm -f "$out.log" "$out.time" "$out.status"
    /usr/bin/time -f "%U %S" -o "$out.time" "${command[@]}" > "$out.log" 2>&1
    status=$?
    echo $status > "$out.status"
    state=$(git status --porcelain --untracked-files=no | grep -q . && echo "with uncommitted changes" || echo "clean")
    echo "$(git rev-parse HEAD) ($state)" > "$out.commit"
fi

# ------------------------------------------------------------------ record
# One line per run: corner, vdd, temp, code, vtune, frequency and drift

temporary=$record.partial
{
    echo "Aveloq span record"
    echo "=================="
    echo
    echo "Command:  make sweep"
    echo "          ${command[*]}"
    echo "Commit:   $(cat "$out.commit")"
    echo "Exit:     $status"
    read -r user kernel < <(tail -n 1 "$out.time")
    echo "CPU:      $(awk -v u="$user" -v k="$kernel" 'BEGIN {printf "%.0f", u + k}') s"
    echo
    echo "Frequency of I on the extracted core, counted from 200 to 250 ns after"
    echo "the start from the operating point. Drift is the change between the two"
    echo "halves of that window."
    echo
    awk -v target="$target" '
        /^span / {
            corner = $2; vdd = temp = code = vtune = ""
            for (i = 3; i <= NF; i++) {
                split($i, pair, "[=:,]")
                if (pair[1] == "vdd") vdd = pair[2]
                if (pair[1] == "temp") temp = pair[2]
                if (pair[1] == "code") code = pair[2] + 0
                if (pair[1] == "vtune") vtune = pair[2] + 0
            }
            if (!match($0, /freq_mhz=[-0-9.e+]+/)) { missing[++misses] = $0; next }
            freq = substr($0, RSTART + 9, RLENGTH - 9) + 0
            drift = ""
            if (match($0, /drift_pct=[-0-9.e+]+/)) drift = substr($0, RSTART + 10, RLENGTH - 10) + 0
            printf "%-11s %5s V %4s C  code %2d  VTUNE %.1f V  %9.3f MHz  drift %+.4f %%\n", corner, vdd, temp, code, vtune, freq, drift
            key = code "_" vtune
            if (!(key in low) || freq < low[key]) { low[key] = freq; lowAt[key] = corner " " vdd " V " temp " C" }
            if (!(key in high) || freq > high[key]) { high[key] = freq; highAt[key] = corner " " vdd " V " temp " C" }
            count[key]++
            runs++
            if (vtune == 1) {
                condition = corner " " vdd " V " temp " C"
                if (code == 0) bottom[condition] = freq; else top[condition] = freq
            }
        }
        END {
            print ""
            print "Spread at each code and tuning voltage"
            print ""
            for (c = 0; c <= 31; c += 31) for (v = 8; v <= 12; v += 2) {
                key = c "_" v / 10
                if (key in low)
                    printf "code %2d  VTUNE %.1f V  %3d runs  %8.3f MHz (%s) to %8.3f MHz (%s), %.3f:1\n", c, v / 10, count[key], low[key], lowAt[key], high[key], highAt[key], high[key] / low[key]
                else
                    printf "code %2d  VTUNE %.1f V  no run gave a value\n", c, v / 10
            }
            print ""
            if (("0_1" in high) && ("31_1" in low))
                printf "At VTUNE 1.0 V, code 0 reaches up to %.3f MHz and code 31 down to %.3f MHz.\n", high["0_1"], low["31_1"]
            for (condition in bottom) seen[condition] = 1
            for (condition in top) seen[condition] = 1
            conditions = covered = 0
            for (condition in seen) {
                conditions++
                if ((condition in bottom) && (condition in top) && bottom[condition] < target && top[condition] > target) covered++
                else uncovered[++outside] = sprintf("%s: code 0 %s MHz, code 31 %s MHz", condition,
                    (condition in bottom) ? sprintf("%.3f", bottom[condition]) : "no value",
                    (condition in top) ? sprintf("%.3f", top[condition]) : "no value")
            }
            printf "Codes 0 to 31 cover %s MHz at VTUNE 1.0 V in %d of %d conditions.\n", target, covered, conditions
            for (i = 1; i <= outside; i++) print "  not covered at " uncovered[i]
            printf "%d runs gave a frequency.\n", runs
            if (misses) { print ""; print "Runs without a frequency:"; for (i = 1; i <= misses; i++) print missing[i] }
        }' "$out.log"
} > "$temporary"
mv "$temporary" "$record"

if [[ $status != 0 ]]; then
    echo "sweep.sh: signoff sim exited with $status; see $out.log and $record" >&2
    exit 1
fi
