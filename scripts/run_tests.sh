#!/usr/bin/env bash
# ------------------------------------------------------------------
# run_tests.sh  project tests, then sign-off of every configuration
# ------------------------------------------------------------------
# Both parts always run; the status is the worse of the two.
set -u
cd "$(dirname "$0")/.."

status=0

# ---------------------------------------------------------- own tests
python3 -m pytest -q tests || status=1

# ---------------------------------------------------------- sign-off
configs=$(ls signoff/*.toml | grep -v '\.limits\.toml$')
[ -n "$configs" ] || { echo "tests: no sign-off configuration"; exit 1; }
for config in $configs; do
    echo "=== signoff run $config"
    signoff run "$config" || status=1
done

echo "=== run time of each bench, from the last configuration's run"
python3 scripts/bench_times.py || status=1

echo "=== open items (signoff/pending)"
cat signoff/pending || status=1

# Every simulation, extraction and check is a waited-for child, so the
# children's line of `times` is the CPU time of the whole run. The builtin
# runs in this shell and not in a pipe, whose subshell has no children.
echo "=== CPU time of the tests and sign-off"
mkdir -p build
times > build/cpu_times.txt
awk 'NR == 2 {
    split($1, user, /[ms]/); split($2, sys, /[ms]/)
    minutes = user[1] + user[2] / 60 + sys[1] + sys[2] / 60
}
END {
    if (minutes > 0) printf "cpu_minutes = %.1f\n", minutes
    else { print "tests: no CPU time could be read"; exit 1 }
}' build/cpu_times.txt || status=1
exit $status
