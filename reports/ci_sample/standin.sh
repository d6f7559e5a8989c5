#!/bin/sh
# Sample of `fuage report ci` from stand-in inputs, made in build/standin so that no real build is touched.
# It needs the duty tables of `fuage duty scenarios/ci.toml` in build/ci/duty.
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
scratch="$root/build/standin"

rm -rf "$scratch"
mkdir -p "$scratch"
cd "$scratch"
cp -r "$root/scenarios" "$root/params" "$root/signoff" "$root/liberty" .

# libraries and signoff's report of them
for corner in tt_0p70v_25c tt_0p70v_125c_1e8s; do
  mkdir -p "build/ci/lib/$corner"
  cp "liberty/fuage_$corner.lib" "build/ci/lib/$corner/"
done
mkdir -p build/signoff build/ci/fit build/ci/duty
cp -r "$root/tests/fixtures/signoff/fuage" build/signoff/

# stand-ins for the fit stage and the fresh 125 C base
cp "$root/tests/cases/report/heldout.csv" build/ci/fit/
cp "$root"/build/ci/duty/*.csv build/ci/duty/
export PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}"
python3 -m fuage.sta.derate build/ci/lib/tt_0p70v_25c/fuage_tt_0p70v_25c.lib \
  build/ci/lib/tt_0p70v_125c_1e8s/fuage_tt_0p70v_125c_1e8s.lib build/ci/sta/tt_0p70v_125c_1e8s.derate.tcl

python3 -m fuage.cli report ci --note "This sample was made from stand-in inputs by \
reports/ci_sample/standin.sh on $(date +%F), not by a CI run. signoff's report and its kit comparison \
are copies of the output of \`signoff run signoff/fuage.toml\` of 2026-12-20 (tests/fixtures/signoff), \
which judged the committed libraries in liberty/, and the duty tables come from \`fuage duty \
scenarios/ci.toml\`. The fresh 125 C base is not built yet, so the derate compares the aged library with \
the fresh 25 C one, and its factors mix temperature with ageing and mean nothing. The fitted-against-direct \
figure plots tests/cases/report/heldout.csv, a hand-written test input in the fit stage's format whose \
values are made up, not results."

rm -f "$here"/*.md "$here"/*.png
cp build/ci/report/*.md build/ci/report/*.png "$here/"
