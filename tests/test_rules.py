import subprocess
import sys
from pathlib import Path

import pytest

from lepsizer import kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

try:
    kit.klayout_python()
    HAVE_KIT = True
except kit.KitError:
    HAVE_KIT = False
pytestmark = pytest.mark.skipif(not HAVE_KIT, reason="the SG13G2 kit is not installed")

TIE = 1000
OPENING = (0, 0, 20000, 10000)


# Drawing

class Drawing:
    def __init__(self):
        import klayout.db as db
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("rings")

    def box(self, name, box):
        from lepsizer.layout import tech
        index = self.layout.layer(*tech.layer(name))
        self.top.shapes(index).insert(self.db.Box(*box))

    def ring(self, kind, opening=OPENING, gap=0):
        """Four abutting pieces like the generator's, the right one short of the bottom one by gap.

        A kind other than ptap1 and ntap1 draws bare Activ."""
        x0, y0, x1, y1 = opening
        pieces = [(x0 - TIE, y0 - TIE, x1 + TIE, y0), (x0 - TIE, y1, x1 + TIE, y1 + TIE),
                  (x0 - TIE, y0, x0, y1), (x1, y0 + gap, x1 + TIE, y1)]
        for x_low, y_low, x_high, y_high in pieces:
            self.box("Activ", (x_low, y_low, x_high, y_high))
            if kind == "ptap1":
                self.box("pSD", (x_low - 30, y_low - 30, x_high + 30, y_high + 30))
            elif kind == "ntap1":
                self.box("NWell", (x_low - 240, y_low - 240, x_high + 240, y_high + 240))

    def mos(self, kind, box):
        x0, y0, x1, y1 = box
        self.box("Activ", box)
        middle = (x0 + x1) // 2
        self.box("GatPoly", (middle - 250, y0 - 180, middle + 250, y1 + 180))
        if kind == "pmos":
            self.box("pSD", (x0 - 180, y0 - 400, x1 + 180, y1 + 400))
            self.box("NWell", (x0 - 620, y0 - 620, x1 + 620, y1 + 620))

    def save(self, path):
        self.layout.write(str(path))
        return path


def check(path):
    from lepsizer import rules
    return rules.guard_ring(path)


def command(*paths):
    return subprocess.run([sys.executable, "-m", "lepsizer.rules", "guard_ring", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


DEVICE = (8000, 3000, 12000, 7000)  # 3 um from the opening


# Rings

def test_nmos_in_closed_ptap_ring_passes(tmp_path):
    drawing = Drawing()
    drawing.ring("ptap1")
    drawing.mos("nmos", DEVICE)
    result = check(drawing.save(tmp_path / "rings.gds"))
    assert (result.cell, result.nmos, result.pmos, result.failures) == ("rings", 1, 0, [])
    assert result.worst.distance == pytest.approx(3.0, abs=0.01)


def test_ring_open_by_one_grid_step_fails(tmp_path):
    from lepsizer.layout import tech
    drawing = Drawing()
    drawing.ring("ptap1", gap=tech.rule("grid"))
    drawing.mos("nmos", DEVICE)
    result = check(drawing.save(tmp_path / "rings.gds"))
    assert [device.cause for device in result.failures] == ["in no closed ptap1 ring"]
    assert result.worst is None


def test_nmos_in_ntap_ring_fails(tmp_path):
    drawing = Drawing()
    drawing.ring("ntap1")
    drawing.mos("nmos", DEVICE)
    result = check(drawing.save(tmp_path / "rings.gds"))
    assert result.nmos == 1
    assert [device.cause for device in result.failures] == ["in a ntap1 ring, needs ptap1"]


def test_pmos_in_closed_ntap_ring_in_nwell_passes(tmp_path):
    drawing = Drawing()
    drawing.ring("ntap1")
    drawing.box("NWell", (-1240, -1240, 21240, 11240))
    drawing.mos("pmos", DEVICE)
    result = check(drawing.save(tmp_path / "rings.gds"))
    assert (result.nmos, result.pmos, result.failures) == (0, 1, [])
    assert result.worst.distance == pytest.approx(3.0, abs=0.01)


def test_pmos_in_ptap_ring_fails(tmp_path):
    drawing = Drawing()
    drawing.ring("ptap1")
    drawing.mos("pmos", DEVICE)
    result = check(drawing.save(tmp_path / "rings.gds"))
    assert result.pmos == 1
    assert [device.cause for device in result.failures] == ["in a ptap1 ring, needs ntap1"]


def test_pmos_with_ring_in_another_nwell_fails(tmp_path):
    drawing = Drawing()
    drawing.ring("ntap1")
    drawing.mos("pmos", DEVICE)
    result = check(drawing.save(tmp_path / "rings.gds"))
    assert [device.cause for device in result.failures] == ["its ntap1 ring is not in the device's NWell"]


def test_pmos_with_ring_outside_nwell_fails(tmp_path):
    drawing = Drawing()
    drawing.ring("bare")
    drawing.mos("pmos", DEVICE)
    result = check(drawing.save(tmp_path / "rings.gds"))
    assert [device.cause for device in result.failures] == ["its ntap1 ring is not all in NWell"]


def test_device_half_in_nwell_fails(tmp_path):
    drawing = Drawing()
    drawing.ring("ptap1")
    drawing.mos("nmos", DEVICE)
    drawing.box("NWell", (10000, 2000, 13000, 8000))
    result = check(drawing.save(tmp_path / "rings.gds"))
    assert (result.nmos, result.pmos) == (0, 0)
    assert [device.cause for device in result.failures] == ["neither NMOS nor PMOS, NWell or pSD covers part of it"]


@pytest.mark.parametrize("inside_first", [True, False])
def test_device_outside_ring_is_the_failure(tmp_path, inside_first):
    drawing = Drawing()
    drawing.ring("ptap1")
    outside = (30000, 3000, 34000, 7000)
    for box in ([DEVICE, outside] if inside_first else [outside, DEVICE]):
        drawing.mos("nmos", box)
    result = check(drawing.save(tmp_path / "rings.gds"))
    assert result.nmos == 2
    assert [(device.position, device.cause) for device in result.failures] == [((32.0, 5.0), "in no closed ptap1 ring")]
    assert result.worst.position == (10.0, 5.0)


@pytest.mark.parametrize("far_first", [True, False])
def test_worst_is_the_farther_device(tmp_path, far_first):
    drawing = Drawing()
    drawing.ring("ptap1")
    near, far = (2000, 2000, 4000, 4000), DEVICE
    for box in ([far, near] if far_first else [near, far]):
        drawing.mos("nmos", box)
    result = check(drawing.save(tmp_path / "rings.gds"))
    assert (result.nmos, result.failures) == (2, [])
    assert result.worst.position == (10.0, 5.0)
    assert result.worst.distance == pytest.approx(3.0, abs=0.01)


def test_layout_without_mos_passes(tmp_path):
    drawing = Drawing()
    drawing.ring("ptap1")
    run = command(drawing.save(tmp_path / "rings.gds"))
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "guard_ring rings: 0 nmos, 0 pmos, all in closed rings"


# Command line

def test_command_passes_and_fails_per_file(tmp_path):
    from lepsizer.layout import tech
    good, bad = Drawing(), Drawing()
    good.ring("ptap1")
    good.mos("nmos", DEVICE)
    bad.ring("ptap1", gap=tech.rule("grid"))
    bad.mos("nmos", DEVICE)
    assert command(good.save(tmp_path / "good.gds")).returncode == 0
    run = command(tmp_path / "good.gds", bad.save(tmp_path / "bad.gds"))
    assert run.returncode == 1
    assert "guard_ring rings: nmos at (10.00, 5.00) um: in no closed ptap1 ring" in run.stderr


def test_missing_gds_fails(tmp_path):
    run = command(tmp_path / "none.gds")
    assert run.returncode == 1
    assert "not found" in run.stderr


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    run = command(garbled)
    assert run.returncode == 1
    assert "cannot read" in run.stderr


def test_gds_without_top_cell_fails(tmp_path):
    import klayout.db as db
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    run = command(empty)
    assert run.returncode == 1
    assert "0 top cells" in run.stderr


# Generated layouts

@pytest.mark.parametrize("cell, netlist", [("opamp", "layout_opamp.spice"), ("bias", "layout_bias.spice")])
def test_generated_layouts_pass(tmp_path, cell, netlist):
    gds = tmp_path / f"{cell}.gds"
    run = subprocess.run([sys.executable, "-m", "lepsizer.layout", cell, str(CASES / netlist), str(gds)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    result = check(gds)
    print(*result.lines())
    assert result.failures == []
    assert result.nmos > 0 and result.pmos > 0
