import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lepsizer import kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

pytestmark = pytest.mark.skipif(not kit.installed(), reason="the SG13G2 kit is not installed")

TIE = 1000
OPENING = (0, 0, 20000, 10000)


# Drawing

class Drawing:
    def __init__(self, cell="rings"):
        import klayout.db as db
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def shapes(self, name):
        from lepsizer.layout import tech
        return self.top.shapes(self.layout.layer(*tech.layer(name)))

    def box(self, name, box):
        self.shapes(name).insert(self.db.Box(*box))

    def polygon(self, name, points):
        self.shapes(name).insert(self.db.Polygon([self.db.Point(x, y) for x, y in points]))

    def tie(self, box):
        self.box("Activ", box)
        self.box("pSD", box)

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


def command(*arguments, rule="guard_ring"):
    return subprocess.run([sys.executable, "-m", "lepsizer.rules", rule, *map(str, arguments)],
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


# Substrate-tie distance

def latchup(path):
    from lepsizer import rules
    return rules.latchup_tie_distance(path)


def far_corner(reach):
    """An N+ box whose far corner lies reach um from a tie's corner, along a 3-4-5 triangle."""
    drawing = Drawing()
    drawing.tie((0, 0, 1000, 1000))
    drawing.box("Activ", (2000, 2000, 1000 + round(reach * 600), 1000 + round(reach * 800)))
    return drawing


def strips(drawing, gap):
    drawing.tie((-10000, -1000, 50000, 0))
    drawing.tie((-10000, gap, 50000, gap + 1000))


@pytest.mark.parametrize("reach, passed", [(19.9, True), (20.1, False)])
def test_far_corner_against_the_limit(tmp_path, reach, passed):
    gds = far_corner(reach).save(tmp_path / "tie.gds")
    result = latchup(gds)
    corner = (1 + reach * 0.6, 1 + reach * 0.8)
    assert (result.areas, result.passed) == (1, passed)
    assert result.farthest == pytest.approx(reach, abs=0.001)
    assert result.margin == pytest.approx(20 - reach, abs=0.001)
    assert result.place == pytest.approx(corner, abs=0.001)

    run = command(gds, rule="latchup_tie_distance")
    assert run.returncode == (0 if passed else 1)
    failure = f"N+ at ({corner[0]:.2f}, {corner[1]:.2f}) um is {reach:.3f} um from a substrate tie, past 20 um"
    assert (failure in run.stderr) is not passed


@pytest.mark.parametrize("far_first", [True, False])
def test_farther_area_is_reported(tmp_path, far_first):
    drawing = Drawing()
    drawing.tie((0, 0, 1000, 1000))
    near, far = (2000, 0, 5000, 1000), (2000, 2000, 9000, 10000)
    for box in ([far, near] if far_first else [near, far]):
        drawing.box("Activ", box)
    result = latchup(drawing.save(tmp_path / "tie.gds"))
    assert result.areas == 2
    assert result.farthest == pytest.approx(math.hypot(8, 9), abs=0.001)
    assert result.place == pytest.approx((9.0, 10.0), abs=0.001)


def test_n_plus_without_tie_fails(tmp_path):
    from lepsizer import rules
    drawing = Drawing()
    drawing.box("Activ", (0, 0, 2000, 2000))
    gds = drawing.save(tmp_path / "tie.gds")
    with pytest.raises(rules.RuleError, match="has no substrate tie"):
        latchup(gds)
    run = command(gds, rule="latchup_tie_distance")
    assert run.returncode == 1
    assert f"latchup_tie_distance: cell rings of {gds} has no substrate tie" in run.stderr


def test_n_plus_in_nwell_is_not_counted(tmp_path):
    drawing = Drawing()
    drawing.tie((0, 0, 1000, 1000))
    drawing.box("Activ", (2000, 0, 5000, 1000))
    drawing.box("Activ", (60000, 0, 62000, 2000))
    drawing.box("NWell", (59000, -1000, 63000, 3000))
    result = latchup(drawing.save(tmp_path / "tie.gds"))
    assert (result.areas, result.passed) == (1, True)
    assert result.farthest == pytest.approx(4.0, abs=0.001)


def test_farthest_point_between_strips_is_interior(tmp_path):
    drawing = Drawing()
    strips(drawing, 40200)
    drawing.box("Activ", (10000, 1000, 30000, 39200))
    result = latchup(drawing.save(tmp_path / "tie.gds"))
    assert result.farthest == pytest.approx(20.1, abs=0.006)
    assert result.place[1] == pytest.approx(20.1, abs=0.006)
    assert 10 <= result.place[0] <= 30
    assert not result.passed


def test_farthest_point_of_a_triangle(tmp_path):
    drawing = Drawing()
    strips(drawing, 20000)
    drawing.polygon("Activ", [(0, 1000), (40000, 1000), (20000, 19000)])
    result = latchup(drawing.save(tmp_path / "tie.gds"))
    assert result.farthest == pytest.approx(10.0, abs=0.006)
    assert result.place[1] == pytest.approx(10.0, abs=0.006)
    assert result.passed


# Wide-metal spacing

def tech_layer(name):
    from lepsizer.layout import tech
    return tech.layer(name)


def wide_spaces(path):
    from lepsizer import rules
    result = rules.wide_metal_spacing(path)
    return result, {space.rule.name: space for space in result.spaces}


@pytest.mark.parametrize("layer, name, width, other, space, run, measured", [
    ("Metal1", "M1.e", 310, 160, 215, 1010, 0.215),
    ("Metal1", "M1.e", 310, 160, 220, 1010, 0.220),
    ("Metal1", "M1.e", 300, 160, 215, 1010, None),
    ("Metal1", "M1.e", 310, 160, 215, 1000, None),
    ("Metal2", "M2.e", 400, 200, 235, 1010, 0.235),
    ("Metal2", "M2.e", 400, 200, 240, 1010, 0.240),
    ("Metal2", "M2.e", 400, 400, 235, 1010, 0.235),
    ("Metal2", "M2.e", 400, 400, 240, 1010, 0.240),
    ("Metal2", "M2.e", 390, 390, 235, 1010, None),
    ("Metal1", "M1.f", 10010, 160, 590, 10010, 0.590),
    ("Metal1", "M1.f", 10010, 160, 600, 10010, 0.600),
    ("TopMetal2", "TM2.bR", 5010, 2000, 4990, 50010, 4.990),
    ("TopMetal2", "TM2.bR", 5010, 2000, 5000, 50010, 5.000),
])
def test_space_beside_a_wide_line(tmp_path, layer, name, width, other, space, run, measured):
    drawing = Drawing()
    drawing.box(layer, (0, 0, width, run))
    drawing.box(layer, (width + space, 0, width + space + other, run))
    result, found = wide_spaces(drawing.save(tmp_path / "metal.gds"))
    found = found[name]
    assert found.wide is (width > round(found.rule.width * 1000))
    if measured is None:
        assert (found.space, found.passed, result.passed) == (None, True, True)
        return
    assert found.space == pytest.approx(measured, abs=1e-6)
    assert found.margin == pytest.approx(measured - found.rule.space, abs=1e-6)
    assert found.passed is result.passed is (space >= round(found.rule.space * 1000))


def test_space_between_wide_lines_that_the_deck_misses(tmp_path):
    import klayout.db as db
    drawing = Drawing()
    drawing.box("Metal2", (0, 0, 400, 1010))
    drawing.box("Metal2", (635, 0, 1035, 1010))
    path = drawing.save(tmp_path / "metal.gds")
    metal = db.Region(drawing.top.begin_shapes_rec(drawing.layout.layer(*tech_layer("Metal2")))).merged()
    wide = metal.sized(-195).sized(195)
    deck = metal.separation_check(wide, 240, False, db.Metrics.Euclidian, None, 1001, None)
    assert deck.is_empty()
    found = wide_spaces(path)[1]["M2.e"]
    assert (found.space, found.passed) == (pytest.approx(0.235, abs=1e-6), False)


@pytest.mark.parametrize("near_first", [True, False])
def test_least_of_two_spaces_is_reported(tmp_path, near_first):
    drawing = Drawing()
    drawing.box("Metal1", (0, 0, 310, 2000))
    near, far = (540, 0, 700, 2000), (-410, 0, -250, 2000)
    for box in ([near, far] if near_first else [far, near]):
        drawing.box("Metal1", box)
    result, found = wide_spaces(drawing.save(tmp_path / "metal.gds"))
    assert found["M1.e"].space == pytest.approx(0.230, abs=1e-6)
    assert found["M1.e"].place == pytest.approx((0.425, 1.0), abs=1e-6)
    assert result.passed


# Limits stated once

def test_limits_are_the_kit_deck_values():
    from lepsizer import rules
    from lepsizer.layout import tech
    expected = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
    for level in range(2, 6):
        expected += [(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
                     (f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.60)]
    expected.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))
    assert [dataclasses.astuple(rule) for rule in rules.WIDE_METAL_RULES] == expected

    deck = tech.rules()
    assert rules.LATCHUP_TIE_DISTANCE == 20.0 == deck["LU_b"]
    for rule in rules.WIDE_METAL_RULES:
        key = re.sub(r"^M[2-5]\.", "Mn.", rule.name).replace(".", "_")
        assert (rule.width, rule.run, rule.space) == (deck[f"{key}_w"], deck[f"{key}_cr"], deck[key])


# Bad inputs

def planted(tmp_path, kind):
    """The command-line arguments for one kind of bad input, written into tmp_path."""
    import klayout.db as db
    path = tmp_path / f"{kind}.gds"
    if kind == "zero bytes":
        path.write_bytes(b"")
    elif kind == "garbled":
        path.write_bytes(bytes(range(256)) * 8)
    elif kind == "no cells":
        db.Layout().write(str(path))
    elif kind == "empty cell":
        layout = db.Layout()
        layout.create_cell("hollow")
        layout.write(str(path))
    elif kind == "other cell":
        far_corner(19.9).save(path)
        return [path, "--cell", "missing"]
    return [path]


@pytest.mark.parametrize("rule", ["latchup_tie_distance", "wide_metal_spacing"])
@pytest.mark.parametrize("kind, message", [
    ("missing", "not found"),
    ("zero bytes", "cannot read"),
    ("garbled", "cannot read"),
    ("no cells", "has 0 top cells, the rules need exactly one"),
    ("empty cell", "is empty"),
    ("other cell", "holds no cell missing"),
])
def test_bad_input_fails_clearly(tmp_path, rule, kind, message):
    run = command(*planted(tmp_path, kind), rule=rule)
    assert run.returncode == 1
    assert f"{rule}: " in run.stderr and message in run.stderr


def test_lepsizer_rules_exit_codes(tmp_path, capsys):
    from lepsizer import cli
    good = far_corner(19.9).save(tmp_path / "good.gds")
    bad = far_corner(20.1).save(tmp_path / "bad.gds")
    assert cli.main(["rules", "rings", "--gds", str(good)]) == 0
    assert cli.main(["rules", "rings", "--gds", str(bad)]) == 1
    assert "is 20.100 um from a substrate tie, past 20 um" in capsys.readouterr().err


# Generated layouts

def generate(tmp_path, cell, netlist):
    gds = tmp_path / f"{cell}.gds"
    run = subprocess.run([sys.executable, "-m", "lepsizer.layout", cell, str(CASES / netlist), str(gds)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return gds


@pytest.mark.parametrize("cell, netlist", [("opamp", "layout_opamp.spice"), ("bias", "layout_bias.spice")])
def test_generated_layouts_pass(tmp_path, cell, netlist):
    gds = generate(tmp_path, cell, netlist)
    result = check(gds)
    print(*result.lines())
    assert result.failures == []
    assert result.nmos > 0 and result.pmos > 0
    assert latchup(gds).passed and wide_spaces(gds)[0].passed


def test_generated_opamp_against_independent_checks(tmp_path):
    import klayout.db as db
    from lepsizer import rules
    from lepsizer.layout import tech
    gds = generate(tmp_path, "opamp", "layout_opamp.spice")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    unit = layout.dbu

    def drawn(name, purpose="drawing"):
        return db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name, purpose)))).merged()

    # Grown ties cover the N+
    activ, implant = drawn("Activ"), drawn("pSD")
    substrate = drawn("NWell") + drawn("PWell", "block")
    n_plus = activ - implant - drawn("nSD", "block") - substrate
    ties = (activ & implant) - substrate
    farthest = rules.latchup_tie_distance(gds).farthest

    def uncovered(reach):
        radius = reach / math.cos(math.pi / 256) / unit
        circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 256)),
                                      round(radius * math.sin(2 * math.pi * k / 256))) for k in range(256)])
        return n_plus - ties.minkowski_sum(circle)

    assert uncovered(farthest + 0.02).is_empty()
    assert not uncovered(farthest - 0.02).is_empty()

    # The deck's M1.e check
    deck = tech.rules()
    metal = drawn("Metal1")
    half = round(deck["M1_e_w"] / 2 / unit)
    wide = metal.sized(-half).sized(half)
    projection = round((deck["M1_e_cr"] + 0.001) / unit)
    space = wide_spaces(gds)[1]["M1.e"].space

    def flagged(value):
        pairs = metal.separation_check(wide, round(value / unit), False, db.Metrics.Euclidian, None, projection, None)
        return not pairs.is_empty()

    assert flagged(space + 0.002)
    assert not flagged(space)
