# Tests of the inductor2 spiral generator
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
from harness import case, tally

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "magic"))
import inductor2  # noqa: E402

GENERATOR = ROOT / "magic" / "inductor2.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LVS = KIT / "libs.tech/klayout/tech/lvs/run_lvs.py"


def built_lm():
    """Lm's sizes in um as the gain cell's netlist gives them"""
    text = (ROOT / "netlist" / "gain_cell.spice").read_text()
    found = re.search(r"^XLm .* w=(\S+) s=(\S+) d=(\S+) nr_r=1$", text, re.M)
    assert found, "no one-turn XLm line in netlist/gain_cell.spice"
    w, s, d = (round(float(value) * 1e6, 3) for value in found.groups())
    return {"w": w, "s": s, "dout": round(d + 2 * w, 3)}


BUILT = built_lm()


def draw(folder, *extra, **sizes):
    given = BUILT | sizes
    command = [sys.executable, str(GENERATOR), "--name", "probe_lm", "--gds", str(folder / "probe_lm.gds")]
    command += [word for key, value in given.items() for word in (f"--{key}", str(value))] + list(extra)
    return subprocess.run(command, capture_output=True, text=True)


def refused(run, words):
    assert run.returncode != 0, "the generator accepted it"
    assert words in run.stderr, f"no '{words}' in: {run.stderr.strip()[-200:]}"


def shapes(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found[(info.layer, info.datatype)] = [shape.polygon for shape in cell.shapes(index).each() if not shape.is_text()]
    return found


# Run each case in a folder of its own
work = Path(tempfile.mkdtemp(prefix="test_inductor2_"))


@case("every vertex on the 5 nm grid and every edge at 0, 45 or 90 degrees")
def grid_and_angles():
    run = draw(work)
    assert run.returncode == 0, run.stderr
    for layer, found in shapes(work / "probe_lm.gds").items():
        for polygon in found:
            for point in polygon.each_point_hull():
                assert point.x % 5 == 0 and point.y % 5 == 0, f"{layer} vertex {point} off grid"
            for edge in polygon.each_edge():
                assert edge.dx() == 0 or edge.dy() == 0 or abs(edge.dx()) == abs(edge.dy()), f"{layer} edge {edge}"


@case("diagonal arms at least w wide and less than one grid step wider")
def diagonal_width():
    parts = inductor2.geometry(6, 2.1, 75, 10)
    arm = (2 * 6 - parts["cut"] + parts["inner_cut"]) / math.sqrt(2)
    assert 6 <= arm < 6 + 0.005, f"arm {arm:.4f} um"


@case("the record's centre line runs inside the drawn TopMetal2, midway across the ring")
def centre_line():
    record = work / "probe_lm.tcl"
    run = draw(work, "--record", str(record))
    assert run.returncode == 0, run.stderr
    text = record.read_text()
    path = [float(word) for word in re.search(r"path \{([^}]*)\}", text)[1].split()]
    points = list(zip(path[0::2], path[1::2]))
    metal = db.Region()
    for polygon in shapes(work / "probe_lm.gds")[inductor2.LAYERS["topmetal2"]]:
        metal.insert(polygon)
    inside = metal.sized(-int(BUILT["w"] / 2 * 1000) + 5)
    for (x1, y1), (x2, y2) in zip(points[1:-2], points[2:-1]):
        middle = db.Point(round((x1 + x2) / 2 * 1000), round((y1 + y2) / 2 * 1000))
        assert inside.interacting(db.Region(db.Box(middle, middle).enlarged(1, 1))).count() == 1, \
            f"segment ({x1}, {y1}) to ({x2}, {y2}) is not midway across the ring"


@case("width just under the TopMetal2 minimum is refused")
def narrow():
    refused(draw(work, w=1.995), "minimum width")


@case("width at the TopMetal2 minimum is drawn")
def narrowest():
    assert draw(work, w=2.0, dout=40).returncode == 0


@case("lead gap just under the TopMetal2 minimum space is refused")
def close():
    refused(draw(work, s=1.995), "minimum space")


@case("size off the grid is refused")
def off_grid():
    refused(draw(work, dout=75.002), "off the 5 nm grid")


@case("two turns are refused")
def two_turns():
    refused(draw(work, "--turns", "2"), "only one turn")


@case("a ring too small for its leads is refused")
def too_small():
    refused(draw(work, dout=20), "no room for the leads")


@case("a garbled size fails")
def garbled():
    run = subprocess.run([sys.executable, str(GENERATOR), "--name", "x", "--w", "six", "--s", "2.1",
                          "--dout", "75", "--gds", str(work / "x.gds")], capture_output=True, text=True)
    assert run.returncode != 0 and not (work / "x.gds").exists()


@case("a missing size fails")
def missing():
    run = subprocess.run([sys.executable, str(GENERATOR), "--name", "x", "--w", "6", "--dout", "75",
                          "--gds", str(work / "y.gds")], capture_output=True, text=True)
    assert run.returncode != 0 and not (work / "y.gds").exists()


@case("the kit's LVS deck reads the schematic's w, s, d and nr_r from the drawn spiral")
def deck_reads_schematic():
    run = draw(work)
    assert run.returncode == 0, run.stderr
    folder = work / "lvs"
    subprocess.run([sys.executable, str(LVS), f"--layout={work / 'probe_lm.gds'}", f"--run_dir={folder}",
                    "--topcell=probe_lm", "--net_only"], capture_output=True, text=True, check=True)
    extracted = (folder / "probe_lm_extracted.cir").read_text()
    device = re.search(r"^\S+ LA LB \S+ inductor (.*)$", extracted, re.M)
    assert device, f"no inductor with pins LA and LB in:\n{extracted}"
    measured = dict(re.findall(r"(\w+)=([\d.e+-]+)u?", device[1]))
    schematic = (ROOT / "netlist" / "gain_cell.spice").read_text()
    wanted = dict(re.findall(r"(\w+)=([\d.e+-]+)", re.search(r"^XLm .*$", schematic, re.M)[0]))
    for key in ("w", "s", "d"):
        assert math.isclose(float(measured[key]) * 1e-6, float(wanted[key]), rel_tol=1e-3), f"{key}: deck {measured[key]} um, schematic {wanted[key]}"
    assert int(float(measured["nr_r"])) == int(wanted["nr_r"]), "nr_r"


sys.exit(tally())
