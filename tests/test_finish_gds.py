# Tests of the GDS finishing step
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
from harness import case, tally

ROOT = Path(__file__).resolve().parent.parent
FINISH = ROOT / "magic" / "finish_gds.py"


def box(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def resistor(cell, layout, x):
    """Draw an rppd body as Magic writes it, EXTBlock left out."""
    box(cell, layout, (5, 0), x, 0, x + 1, 4.46)
    box(cell, layout, (128, 0), x, 0.5, x + 1, 3.96)
    box(cell, layout, (14, 0), x - 0.18, 0, x + 1.18, 4.46)
    box(cell, layout, (28, 0), x - 0.2, 0.5, x + 1.2, 3.96)


def write(path, resistors, child=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    holder = top
    if child:
        holder = layout.create_cell("probe_r")
        top.insert(db.CellInstArray(holder.cell_index(), db.Trans(db.Point(5000, 0))))
    for x in resistors:
        resistor(holder, layout, x)
    layout.write(str(path))


def finish(source, target, *extra):
    command = [sys.executable, str(FINISH), str(source), str(target), *extra]
    return subprocess.run(command, capture_output=True, text=True)


def extblock(path):
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(111, 0)))
    return region.merged(), layout.dbu


# Run each case in a folder of its own
work = Path(tempfile.mkdtemp(prefix="test_finish_gds_"))
print(f"test_finish_gds: working in {work}")


@case("one body is covered with the kit's enclosure")
def _():
    write(work / "one.gds", [0])
    run = finish(work / "one.gds", work / "one_out.gds")
    assert run.returncode == 0, run.stderr
    cover, dbu = extblock(work / "one_out.gds")
    assert cover.count() == 1, f"{cover.count()} EXTBlock shapes"
    bbox = cover.bbox()
    assert (bbox.left * dbu, bbox.bottom * dbu, bbox.right * dbu, bbox.top * dbu) == (-0.18, -0.18, 1.18, 4.64), bbox


@case("a body in a child cell is covered there")
def _():
    write(work / "child.gds", [0], child=True)
    run = finish(work / "child.gds", work / "child_out.gds")
    assert run.returncode == 0, run.stderr
    assert "in probe_r" in run.stdout, run.stdout
    cover, dbu = extblock(work / "child_out.gds")
    assert round(cover.bbox().left * dbu, 3) == 4.82, cover.bbox()


@case("two bodies closer than the EXTBlock space share one shape")
def _():
    write(work / "near.gds", [0, 1.6])
    run = finish(work / "near.gds", work / "near_out.gds", "--rppd", "2")
    assert run.returncode == 0, run.stderr
    cover, _ = extblock(work / "near_out.gds")
    assert cover.count() == 1, f"{cover.count()} EXTBlock shapes"


@case("two bodies further apart keep their own shapes")
def _():
    write(work / "far.gds", [0, 3])
    run = finish(work / "far.gds", work / "far_out.gds", "--rppd", "2")
    assert run.returncode == 0, run.stderr
    cover, _ = extblock(work / "far_out.gds")
    assert cover.count() == 2, f"{cover.count()} EXTBlock shapes"


@case("a layout without the expected body is refused")
def _():
    write(work / "none.gds", [])
    run = finish(work / "none.gds", work / "none_out.gds")
    assert run.returncode != 0, "accepted"
    assert "holds 0 rppd bodies" in run.stderr, run.stderr
    assert not (work / "none_out.gds").exists(), "wrote a target"


@case("one body more than expected is refused")
def _():
    write(work / "extra.gds", [0, 3])
    run = finish(work / "extra.gds", work / "extra_out.gds")
    assert run.returncode != 0, "accepted"
    assert "expected 1" in run.stderr, run.stderr


@case("a missing source is refused")
def _():
    run = finish(work / "absent.gds", work / "absent_out.gds")
    assert run.returncode != 0, "accepted"
    assert "is missing" in run.stderr, run.stderr


@case("a garbled source is refused")
def _():
    (work / "garbled.gds").write_bytes(b"not a stream file\n" * 8)
    run = finish(work / "garbled.gds", work / "garbled_out.gds")
    assert run.returncode != 0, "accepted"
    assert not (work / "garbled_out.gds").exists(), "wrote a target"


sys.exit(tally())
