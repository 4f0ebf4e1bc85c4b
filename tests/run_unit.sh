#!/bin/sh
# unit tests of the project's own measurements, generators and logic
set -u
cd "$(dirname "$0")/.."

status=0
python3 tests/test_loop_gain.py || status=1
python3 tests/test_bias_line.py || status=1
python3 tests/test_trim_dac.py || status=1
python3 tests/test_check_rules.py || status=1
python3 tests/test_model.py || status=1
python3 tests/test_datasheet_table.py || status=1
python3 tests/test_run_table.py || status=1
python3 tests/test_merge_fingers.py || status=1
python3 tests/test_leaf_decks.py || status=1
tests/test_logic_runner.sh || status=1

if [ "$status" -eq 0 ]; then
    echo "unit tests: all passed"
else
    echo "unit tests: some failed"
fi
exit "$status"
