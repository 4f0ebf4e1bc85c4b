#!/usr/bin/env python3
"""The committed trim DAC netlist is the generator's output, with its binary groups."""

import collections
import pathlib
import re
import subprocess
import sys
import tempfile

from tally import Tally

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    tally = Tally()
    check = tally.check

    with tempfile.TemporaryDirectory() as folder:
        fresh = pathlib.Path(folder, "trim_dac.spice")
        subprocess.run([sys.executable, str(ROOT / "scripts/gen_trim_dac.py"), str(fresh)], check=True)
        text = fresh.read_text()
    check("committed netlist equals the generator's", text == (ROOT / "circuits/trim_dac.spice").read_text())

    units = collections.Counter(re.findall(r"(?m)^xu(\d)_\d+ group\1 ibias_dac vdd vdd sg13_lv_pmos w=0.5u l=10u$", text))
    check(f"binary groups {dict(sorted(units.items()))}", units == {str(bit): 2 ** bit for bit in range(6)})
    check("one half-step unit", len(re.findall(r"(?m)^xuh group_half ibias_dac vdd vdd sg13_lv_pmos w=0.5u l=10u$", text)) == 1)
    steering = re.findall(r"(?m)^xs(\d) vdd code\1_n code\1 group\1 trim_a trim_b dac_steer$", text)
    check("one steering pair for each bit", sorted(steering) == [str(bit) for bit in range(6)])
    check("no m= on a unit", not re.search(r"(?m)^xu.*\bm=", text))

    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
