"""Unit tests of scripts/run_table.py on the run folders in tests/cases/run_table."""

import contextlib
import io
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import run_table  # noqa: E402
from tally import Tally  # noqa: E402

CASES = ROOT / "tests/cases/run_table"
NAMES = ["offset_mv", "idle_ua"]


def quiet(argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = run_table.main(argv)
    return status, out.getvalue(), err.getvalue()


def main():
    tally = Tally()

    # spread of two samples with a known mean and sigma
    runs = run_table.runs_of([CASES / "before"], "top", NAMES)
    lines = run_table.spread(runs, NAMES)
    row = next(line.split() for line in lines if line.startswith("tt_vref_0.25 offset_mv"))
    tally.check("spread counts the samples, not the nominal run", row[2] == "2")
    tally.check("spread mean", math.isclose(float(row[3]), -0.1, abs_tol=1e-9))
    tally.check("spread sigma", math.isclose(float(row[4]), 0.4243, rel_tol=1e-3))
    tally.check("spread extremes", row[5] == "-0.4" and row[6] == "0.2")

    # margin to the nearer limit, from either side
    tally.check("margin near the upper limit", math.isclose(run_table.margin(1.5, (-1, 2)), 0.5))
    tally.check("margin near the lower limit", math.isclose(run_table.margin(-0.5, (-1, 2)), 0.5))
    tally.check("margin to a lone maximum", math.isclose(run_table.margin(290, (None, 600)), 310))

    # a move past a tenth of the margin is counted, one within it is not
    status, out, _ = quiet(["compare", "--bench", "top", "--figures", ",".join(NAMES),
                            "--runs", str(CASES / "after"), "--against", str(CASES / "before"),
                            "--limit", "offset_mv=-1:1", "idle_ua=:600"])
    moved = [line for line in out.splitlines() if line.endswith(" NO")]
    tally.check("compare flags the idle current of sample 2 alone",
                len(moved) == 1 and moved[0].startswith("tt_vref_0.25_sample_2 idle_ua"))
    tally.check("compare fails when a figure moved too far", status == 1)

    # a limit that holds at another corner judges nothing here
    status, out, _ = quiet(["compare", "--bench", "top", "--figures", ",".join(NAMES),
                            "--runs", str(CASES / "after"), "--against", str(CASES / "before"),
                            "--limit", "offset_mv=-1:1", "idle_ua=:600@ff"])
    tally.check("a limit of another corner is not applied", status == 0 and " NO" not in out)
    status, out, _ = quiet(["compare", "--bench", "top", "--figures", ",".join(NAMES),
                            "--runs", str(CASES / "after"), "--against", str(CASES / "before"),
                            "--limit", "offset_mv=-1:1", "idle_ua=:600@tt"])
    tally.check("a limit of this corner is applied", status == 1)

    # swapped sides read as a move too
    status, _, _ = quiet(["compare", "--bench", "top", "--figures", ",".join(NAMES),
                          "--runs", str(CASES / "before"), "--against", str(CASES / "after"),
                          "--limit", "offset_mv=-1:1", "idle_ua=:600"])
    tally.check("compare in the other order fails as well", status == 1)

    # garbled, missing and absent input
    for case, why in (("garbled", "a figure that is not finite"), ("missing", "a figure that is not printed")):
        status, out, _ = quiet(["spread", "--bench", "top", "--figures", ",".join(NAMES), "--runs", str(CASES / case)])
        tally.check(f"spread lists and fails a run with {why}",
                    status == 1 and "runs without their figures: 1" in out and "tt_vref_0.25" in out)
        status, _, err = quiet(["compare", "--bench", "top", "--figures", ",".join(NAMES),
                                "--runs", str(CASES / case), "--against", str(CASES / case)])
        tally.check(f"compare fails on {why}", status == 2 and "run_table:" in err)
    status, _, _ = quiet(["spread", "--bench", "top", "--figures", "offset_mv", "--runs", str(CASES / "nowhere")])
    tally.check("spread fails on a folder without runs", status == 2)
    status, _, _ = quiet(["compare", "--bench", "top", "--figures", ",".join(NAMES),
                          "--runs", str(CASES / "after"), "--against", str(CASES / "before"), "--limit", "offset_mv"])
    tally.check("compare fails on a limit without bounds", status == 2)

    # rows of two sign-off runs side by side, corner by corner
    lines = run_table.rows(CASES / "before", CASES / "after")
    tally.check("rows: least and greatest of each side at one corner",
                "dc_gain tt 2 80.5 81.5 80.25 81.75 dB" in lines)
    tally.check("rows: another corner apart", "dc_gain ss 1 79 79 78.5 78.5 dB" in lines)
    tally.check("rows: a row of one run only is named", "gap tt only in the earlier run" in lines
                and "ugb tt only in the later run" in lines)
    try:
        run_table.rows(CASES / "before", CASES / "missing")
        tally.check("rows: a run without values fails", False)
    except run_table.Failed:
        tally.check("rows: a run without values fails", True)

    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
