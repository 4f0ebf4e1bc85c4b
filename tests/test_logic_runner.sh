#!/bin/sh
# the logic runner passes the logic, fails a planted bug, and fails when it cannot build
set -u
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

passed=0
failed=0
result() {
    if [ "$1" = pass ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
    fi
    echo "$1 $2"
}

# clean logic
out=$(tests/logic/run.sh 2>&1)
code=$?
if [ "$code" -eq 0 ] && echo "$out" | grep -q '^failures = 0$' && echo "$out" | grep -q '^reset_unknowns = 0$' \
    && echo "$out" | grep -Eq '^[1-9][0-9]* passed, 0 failed$'; then
    result pass "clean logic"
else
    result FAIL "clean logic"
fi

# planted bug in a copy
mkdir -p "$work/copy"
cp -r rtl tests "$work/copy/"
(cd "$work/copy" && patch -s -p1 < tests/faults/decision_inverted.patch)
out=$("$work/copy/tests/logic/run.sh" 2>&1)
if echo "$out" | grep -Eq '^failures = [1-9]' && echo "$out" | grep -Eq '^[0-9]+ passed, [1-9][0-9]* failed$'; then
    result pass "inverted decision is caught"
else
    result FAIL "inverted decision is caught"
fi

# missing source
rm "$work/copy/rtl/sar_logic.sv"
if "$work/copy/tests/logic/run.sh" > /dev/null 2>&1; then
    result FAIL "missing source fails"
else
    result pass "missing source fails"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
