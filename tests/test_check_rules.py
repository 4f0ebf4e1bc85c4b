#!/usr/bin/env python3
"""LU.b and the wide-metal spacings, measured on small layouts drawn just inside and just outside each limit."""

import pathlib
import re
import subprocess
import sys
import tempfile

import klayout.db as db

from tally import Tally

ROOT = pathlib.Path(__file__).resolve().parent.parent

ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


class Bench:
    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.count = 0

    def draw(self, shapes, child=None, tops=1):
        """Writes shapes, given as (layer, box in um), into a top cell; child is (shapes, x, y) placed once."""
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("top")
        for layer, box in shapes:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        if child:
            inner, x, y = child
            cell = layout.create_cell("inner")
            for layer, box in inner:
                cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        for extra in range(1, tops):
            layout.create_cell(f"spare{extra}").shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
        self.count += 1
        path = self.folder / f"case{self.count}.gds"
        layout.write(str(path))
        return path

    def run(self, path, *options):
        done = subprocess.run([sys.executable, str(ROOT / "scripts/check_rules.py"), str(path), *options],
                              capture_output=True, text=True, timeout=120)
        return done.returncode, done.stdout, done.stderr


def tie_distance(stdout):
    found = re.search(r"(?m)^LU\.b: worst N\+ to substrate tie ([\d.]+) um", stdout)
    return float(found[1]) if found else None


def violations(stdout):
    line = re.search(r"(?m)^wide-metal spacing: violations (.*)$", stdout)
    if not line:
        return None
    return {name: int(count) for name, count in re.findall(r"(\w+) (\d+)", line[1])}


def only(layer, count):
    return {name: (count if name == layer else 0) for name in LAYERS}


def latchup_cases(bench, check):
    # distances along an axis
    for far, expected, code in ((20.99, 19.99, 0), (21.01, 20.01, 1)):
        code_seen, out, _ = bench.run(bench.draw(tie(0, 0, 1, 2) + nplus(10, 0, far, 2)))
        figure = tie_distance(out)
        check(f"N+ {expected} um from the tie: {figure} um, exit {code_seen}",
              figure is not None and abs(figure - expected) < 0.003 and code_seen == code)
    check("place beyond 20 um printed", "21.010, 2.000)" in out and "N+ beyond 20 um" in out)

    # across a corner, where a square measure would read 16 um
    for far, expected, code in ((16.98, 19.984, 0), (17.02, 20.016, 1)):
        code_seen, out, _ = bench.run(bench.draw(tie(0, 0, 1, 1) + nplus(5, 5, 13, far)))
        figure = tie_distance(out)
        check(f"N+ corner {expected} um away: {figure} um, exit {code_seen}",
              figure is not None and abs(figure - expected) < 0.003 and code_seen == code)

    # the worst of two areas, drawn in both orders
    near, far = nplus(5, 0, 13, 2), nplus(-19, 0, -17, 2)
    for order, shapes in (("near first", near + far), ("far first", far + near)):
        code_seen, out, _ = bench.run(bench.draw(tie(0, 0, 1, 2) + shapes))
        figure = tie_distance(out)
        check(f"two areas, {order}: worst {figure} um against 19 um",
              figure is not None and abs(figure - 19.0) < 0.003 and code_seen == 0)
    near, far = nplus(-12, 0, -4, 2), nplus(18, 0, 20, 2)
    for order, shapes in (("near first", near + far), ("far first", far + near)):
        code_seen, out, _ = bench.run(bench.draw(tie(0, 0, 1, 2) + shapes))
        figure = tie_distance(out)
        check(f"two areas mirrored, {order}: worst {figure} um against 19 um",
              figure is not None and abs(figure - 19.0) < 0.003 and code_seen == 0)

    for side, near, far in (("left", nplus(5, 0, 23, 2), nplus(-28, 0, -17, 2)),
                            ("right", nplus(-22, 0, -4, 2), nplus(17, 0, 29, 2))):
        for order, shapes in (("near first", near + far), ("far first", far + near)):
            code_seen, out, _ = bench.run(bench.draw(tie(0, 0, 1, 2) + shapes))
            figure = tie_distance(out)
            places = out.count("N+ beyond 20 um")
            check(f"two areas beyond 20 um, worse on the {side}, {order}: worst {figure} um against 28 um, {places} places",
                  figure is not None and abs(figure - 28.0) < 0.003 and places == 2 and code_seen == 1)

    # NWell exempts N+ inside it
    code_seen, out, _ = bench.run(bench.draw(tie(0, 0, 1, 2) + nplus(5, 0, 6, 2) + nplus(40, 0, 42, 2)
                                             + [(NWELL, (39, -1, 43, 3))]))
    figure = tie_distance(out)
    check(f"N+ 41 um away inside NWell is exempt: worst {figure} um", figure == 5.0 and code_seen == 0)
    code_seen, out, _ = bench.run(bench.draw(tie(0, 0, 1, 2) + nplus(5, 0, 6, 2) + nplus(40, 0, 42, 2)))
    figure = tie_distance(out)
    check(f"same N+ without NWell: worst {figure} um, exit {code_seen}", figure == 41.0 and code_seen == 1)

    # PWell:block takes the area out of PWell
    code_seen, out, _ = bench.run(bench.draw(tie(0, 0, 1, 2) + nplus(5, 0, 6, 2) + nplus(40, 0, 42, 2)
                                             + [(PWELL_BLOCK, (39, -1, 43, 3))]))
    figure = tie_distance(out)
    check(f"N+ 41 um away under PWell:block is exempt: worst {figure} um", figure == 5.0 and code_seen == 0)

    # what is not a substrate tie
    code_seen, out, _ = bench.run(bench.draw(tie(0, 0, 1, 2) + [(NWELL, (-1, -1, 2, 3))] + nplus(5, 0, 6, 2)))
    check(f"P+ inside NWell is no tie: exit {code_seen}", code_seen == 1 and "no substrate tie" in out)
    code_seen, out, _ = bench.run(bench.draw([(ACTIV, (0, 0, 1, 2)), (NSD, (0, 0, 1, 2))] + nplus(5, 0, 6, 2)))
    check(f"Activ on nSD is no tie: exit {code_seen}", code_seen == 1 and "no substrate tie" in out)
    code_seen, out, _ = bench.run(bench.draw(nplus(5, 0, 6, 2)))
    check(f"N+ alone: exit {code_seen}", code_seen == 1 and "FAIL" in out)

    # nSD:block takes Activ out of N+
    code_seen, out, _ = bench.run(bench.draw(tie(0, 0, 1, 2) + nplus(5, 0, 6, 2) + nplus(50, 0, 52, 2)
                                             + [(NSD_BLOCK, (49, -1, 53, 3))]))
    figure = tie_distance(out)
    check(f"Activ under nSD:block is not N+: worst {figure} um", figure == 5.0 and code_seen == 0)
    code_seen, out, _ = bench.run(bench.draw(tie(0, 0, 1, 2) + nplus(5, 0, 6, 2) + nplus(50, 0, 52, 2)
                                             + [(NSD_BLOCK, (49, -1, 53, 3)), (NSD, (49, -1, 53, 3))]))
    figure = tie_distance(out)
    check(f"nSD drawn over nSD:block makes N+: worst {figure} um", figure == 51.0 and code_seen == 1)

    # shapes in a placed cell count where they land
    code_seen, out, _ = bench.run(bench.draw(tie(0, 0, 1, 2), child=(nplus(0, 0, 2, 2), 23, 0)))
    figure = tie_distance(out)
    check(f"N+ in a cell placed at 23 um: worst {figure} um, exit {code_seen}", figure == 24.0 and code_seen == 1)


def spacing_case(bench, check, name, shapes, expected):
    code_seen, out, _ = bench.run(bench.draw(shapes))
    counts = violations(out)
    good = counts == expected and code_seen == (1 if any(expected.values()) else 0)
    shown = {layer: count for layer, count in (counts or {}).items() if count} if counts is not None else None
    check(f"{name}: {shown}, exit {code_seen}", good)
    return out


def pair(layer, width, gap, run, length=10.0, narrow=0.2):
    """A wide line along x from 0 and a narrow one above it whose run beside it is run."""
    return [(layer, (0, 0, length, width)), (layer, (2, width + gap, 2 + run, width + gap + narrow))]


def spacing_cases(bench, check):
    # Metal1, wider than 0.3 um
    out = spacing_case(bench, check, "Metal1 space 0.215 um", pair(METAL1, 0.305, 0.215, 1.005), only("Metal1", 1))
    check("Metal1 place printed", "M1.e: space 0.215 um under 0.22 um, run 1.005 um" in out)
    spacing_case(bench, check, "Metal1 space 0.22 um", pair(METAL1, 0.305, 0.22, 1.005), only("Metal1", 0))
    spacing_case(bench, check, "Metal1 run 0.995 um", pair(METAL1, 0.305, 0.215, 0.995), only("Metal1", 0))
    spacing_case(bench, check, "Metal1 run 1 um", pair(METAL1, 0.305, 0.215, 1.0), only("Metal1", 0))
    spacing_case(bench, check, "Metal1 width 0.3 um", pair(METAL1, 0.3, 0.215, 1.005), only("Metal1", 0))
    spacing_case(bench, check, "Metal1 space 0.235 um", pair(METAL1, 0.305, 0.235, 1.005), only("Metal1", 0))

    notch = [(METAL1, (0, 0, 0.9, 0.5)), (METAL1, (0, 0, 0.5, 3)), (METAL1, (0.715, 0, 0.9, 3))]
    spacing_case(bench, check, "Metal1 notch 0.215 um beside a wide arm", notch, only("Metal1", 1))
    bend = [(METAL1, (0, 0, 5, 0.5)), (METAL1, (0, 0, 0.2, 5))]
    spacing_case(bench, check, "Metal1 wide line bent into a narrow one", bend, only("Metal1", 0))

    # Metal2 to Metal5, wider than 0.39 um
    spacing_case(bench, check, "Metal2 space 0.235 um", pair(METAL2, 0.395, 0.235, 1.005), only("Metal2", 1))
    spacing_case(bench, check, "Metal2 space 0.24 um", pair(METAL2, 0.395, 0.24, 1.005), only("Metal2", 0))
    spacing_case(bench, check, "Metal2 run 0.995 um", pair(METAL2, 0.395, 0.235, 0.995), only("Metal2", 0))
    spacing_case(bench, check, "Metal2 width 0.39 um", pair(METAL2, 0.39, 0.235, 1.005), only("Metal2", 0))
    spacing_case(bench, check, "Metal2 width 0.35 um, space 0.215 um", pair(METAL2, 0.35, 0.215, 2.0), only("Metal2", 0))
    for name, layer in (("Metal3", METAL3), ("Metal4", METAL4), ("Metal5", METAL5)):
        spacing_case(bench, check, f"{name} space 0.235 um", pair(layer, 0.395, 0.235, 1.005), only(name, 1))
    spacing_case(bench, check, "Metal2 two gaps, 0.235 and 0.215 um",
                 pair(METAL2, 0.395, 0.235, 1.005) + [(METAL2, (5, -0.415, 7, -0.215))], only("Metal2", 2))

    # wider than 10 um over a run above 10 um
    for name, layer in (("Metal1", METAL1), ("Metal4", METAL4)):
        spacing_case(bench, check, f"{name} wide space 0.595 um",
                     pair(layer, 10.005, 0.595, 10.005, length=30), only(name, 1))
        spacing_case(bench, check, f"{name} wide space 0.6 um",
                     pair(layer, 10.005, 0.6, 10.005, length=30), only(name, 0))
        spacing_case(bench, check, f"{name} wide run 9.995 um",
                     pair(layer, 10.005, 0.595, 9.995, length=30), only(name, 0))
        spacing_case(bench, check, f"{name} width 10 um",
                     pair(layer, 10.0, 0.595, 10.005, length=30), only(name, 0))

    # TopMetal2, wider than 5 um over a run above 50 um
    spacing_case(bench, check, "TopMetal2 space 4.995 um",
                 pair(TOPMETAL2, 5.005, 4.995, 50.005, length=80, narrow=2), only("TopMetal2", 1))
    spacing_case(bench, check, "TopMetal2 space 5 um",
                 pair(TOPMETAL2, 5.005, 5.0, 50.005, length=80, narrow=2), only("TopMetal2", 0))
    spacing_case(bench, check, "TopMetal2 run 49.995 um",
                 pair(TOPMETAL2, 5.005, 4.995, 49.995, length=80, narrow=2), only("TopMetal2", 0))
    spacing_case(bench, check, "TopMetal2 width 5 um",
                 pair(TOPMETAL2, 5.0, 4.995, 50.005, length=80, narrow=2), only("TopMetal2", 0))
    spacing_case(bench, check, "TopMetal2 wide line inside IND",
                 pair(TOPMETAL2, 5.005, 4.995, 50.005, length=80, narrow=2) + [(IND, (-1, -1, 81, 6))],
                 only("TopMetal2", 0))
    spacing_case(bench, check, "TopMetal1 is not measured",
                 pair(TOPMETAL1, 5.005, 4.995, 50.005, length=80, narrow=2) + [(METAL1, (0, -5, 1, -4))],
                 only("TopMetal2", 0))


def input_cases(bench, check, folder):
    good = bench.draw(tie(0, 0, 1, 2) + nplus(5, 0, 6, 2))
    code_seen, out, err = bench.run(good)
    check(f"valid layout passes: exit {code_seen}", code_seen == 0)

    truncated = pathlib.Path(folder, "truncated.gds")
    truncated.write_bytes(good.read_bytes()[:60])
    garbled = pathlib.Path(folder, "garbled.gds")
    garbled.write_text("nokit layout\n")
    empty = pathlib.Path(folder, "empty.gds")
    empty.write_bytes(b"")
    no_layer = bench.draw([((99, 0), (0, 0, 10, 10))])
    for name, path, options in (("missing file", pathlib.Path(folder, "absent.gds"), ()),
                                ("empty file", empty, ()),
                                ("garbled file", garbled, ()),
                                ("truncated file", truncated, ()),
                                ("missing top cell", good, ("--cell", "absent"))):
        code_seen, out, err = bench.run(path, *options)
        check(f"{name} fails: exit {code_seen}, {err.strip().splitlines()[-1:] or 'no message'}",
              code_seen not in (0, 1) and err.strip() and "pass" not in out)
    code_seen, out, err = bench.run(no_layer)
    check(f"no layer to measure fails: exit {code_seen}", code_seen == 2 and "no shape" in err)

    several = bench.draw(tie(0, 0, 1, 2) + nplus(5, 0, 6, 2), tops=2)
    code_seen, out, err = bench.run(several)
    check(f"two top cells without --cell fail: exit {code_seen}", code_seen == 2 and "several top cells" in err)
    code_seen, out, err = bench.run(several, "--cell", "top")
    check(f"two top cells with --cell top: exit {code_seen}", code_seen == 0 and tie_distance(out) == 5.0)


def main():
    tally = Tally()
    check = tally.check

    with tempfile.TemporaryDirectory() as folder:
        bench = Bench(folder)
        latchup_cases(bench, check)
        spacing_cases(bench, check)
        input_cases(bench, check, folder)

    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
