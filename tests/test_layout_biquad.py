import subprocess
import sys
from pathlib import Path

import pytest

from lepsizer import kit
from lepsizer.layout.arrays import interleave
from lepsizer.layout.tech import LayoutError

ROOT = Path(__file__).resolve().parents[1]
CODE = {f"T{bit}" for bit in range(7)}
PORTS = {"VDD", "VSS", "IN", "HP", "BP", "LP", *CODE}
TRIM_PORTS = {"VDD", "VSS", "IN", "VG", "CAP", *CODE}

needs_kit = pytest.mark.skipif(not kit.installed("xschem"), reason="the SG13G2 kit or xschem is not installed")


# patterns

@pytest.mark.parametrize("counts, pattern", [
    ((4, 4), [0, 1, 1, 0, 0, 1, 1, 0]),
    ((2, 6), [1, 1, 1, 0, 0, 1, 1, 1]),
    ((6, 2), [0, 0, 0, 1, 1, 0, 0, 0]),
    ((1, 1), [0, 1]),
    ((3,), [0, 0, 0]),
])
def test_interleave(counts, pattern):
    assert interleave(counts) == pattern


@pytest.mark.parametrize("counts", [(4, 4), (2, 18), (18, 2), (16, 16), (8, 8)])
def test_interleave_shares_centroid(counts):
    pattern = interleave(counts)
    centres = [sum(k for k, index in enumerate(pattern) if index == chain) / counts[chain] for chain in (0, 1)]
    assert centres[0] == centres[1] == (len(pattern) - 1) / 2
    assert [pattern.count(chain) for chain in (0, 1)] == list(counts)


@pytest.mark.parametrize("counts, says", [
    ((3, 5), "no common centroid"),
    ((3, 3), "no common centroid"),
    ((2, 2, 2), "3 chains"),
])
def test_interleave_refuses(counts, says):
    with pytest.raises(LayoutError, match=says):
        interleave(counts)


# the biquad drawn from the committed schematic

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    from lepsizer import netlist
    folder = tmp_path_factory.mktemp("biquad")
    path = netlist.build(ROOT / "xschem" / "biquad.sch", folder / "biquad.spice")
    return folder, path


@pytest.fixture(scope="module")
def generator(built):
    from lepsizer import netlist
    from lepsizer.layout import biquad
    _, path = built
    cell = biquad.Generator(netlist.read(path, "biquad"), "biquad", path)
    cell.build()
    return cell


@pytest.fixture(scope="module")
def gds(built):
    folder, path = built
    target = folder / "biquad.gds"
    run = subprocess.run([sys.executable, "-m", "lepsizer.layout", "biquad", str(path), str(target)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return target


@needs_kit
def test_biquad_labels_only_its_ports(gds):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    texts = {}
    for cell in [top, layout.cell("opamp"), layout.cell("bias"), layout.cell("trim")]:
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                texts.setdefault(cell.name, set()).add(shape.text.string)
    assert texts == {"biquad": PORTS}
    placed = sorted(layout.cell(instance.cell_index).name for instance in top.each_inst())
    assert [name for name in placed if name in ("opamp", "bias", "trim")] == ["bias", "opamp", "opamp", "opamp",
                                                                              "trim", "trim"]


@needs_kit
def test_capacitor_array_common_centroid(generator):
    array = generator.capacitor_array
    pitch_x, pitch_y = array.pitch
    centre_x, centre_y = array.centre
    assert set(array.centres) == {"XC1", "XC2"}
    for x, y in array.centres.values():
        assert abs(x - centre_x) <= pitch_x / 10
        assert abs(y - centre_y) <= pitch_y / 10
    assert (array.rows, array.columns) == (8, 8)
    assert len(array.first) == len(array.second) == 32


@needs_kit
def test_capacitor_array_ring_of_dummies(generator):
    array = generator.capacitor_array
    pitch_x, pitch_y = array.pitch
    units = {instance.name: instance.xy for instance in generator.design.instances.values()
             if instance.cellname == "cmim" and instance.name.startswith(("XC1", "XC2", "XCD"))}
    xs = sorted({int(xy[0]) for xy in units.values()})
    ys = sorted({int(xy[1]) for xy in units.values()})
    assert len(xs) == len(ys) == 10
    assert {b - a for a, b in zip(xs, xs[1:])} == {pitch_x}
    assert {b - a for a, b in zip(ys, ys[1:])} == {pitch_y}
    ring = {name for name, (x, y) in units.items() if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])}
    assert ring == {name for name in units if name.startswith("XCD")}
    assert len(ring) == 36


@needs_kit
def test_resistor_arrays_share_centroids(generator):
    found = {array.name: array for array in generator.resistor_arrays}
    assert len(found) == 2
    for name, array in found.items():
        centres = list(array.centres.values())
        counts = [len(chain.units) for chain in array.chains]
        if counts == [1, 1]:
            assert abs(centres[0] - centres[1]) == array.pitch
            continue
        assert abs(centres[0] - centres[1]) <= array.pitch / 10, name


@needs_kit
def test_resistor_rows_end_in_dummies(generator):
    for array in generator.resistor_arrays:
        names = {id(device): device for chain in array.chains for device in chain.units}
        instances = sorted((instance for instance in generator.design.instances.values()
                            if instance.cellname == "rppd" and instance.name in
                            {device.name for device in [*names.values(), *array.dummies]}),
                           key=lambda instance: instance.xy[0])
        dummies = {device.name for device in array.dummies}
        assert [instance.name in dummies for instance in instances] == [True] + [False] * (len(instances) - 2) + [True]
        assert {instance.transform for instance in instances} == {"R0"}
        assert len({int(instance.xy[1]) for instance in instances}) == 1


@needs_kit
def test_guard_ring_rule_passes_biquad(gds):
    from lepsizer import rules
    result = rules.guard_ring(gds)
    assert result.passed
    assert (result.nmos, result.pmos) == (191, 165)


@needs_kit
def test_kit_rule_margins_on_biquad(gds):
    from lepsizer import rules
    latchup = rules.latchup_tie_distance(gds)
    assert latchup.passed and latchup.areas == 191
    assert rules.wide_metal_spacing(gds).passed


@needs_kit
@pytest.mark.parametrize("drop, says", [
    ("XCD[36]", "takes 36 dummies"),
    ("XRD3[2]", "needs a dummy unit at each end"),
    ("XC2[32]", "fill no 8 x 8 grid"),
])
def test_biquad_refusals_write_no_gds(built, tmp_path, drop, says):
    folder, path = built
    text = path.read_text()
    lines = [line for line in text.splitlines() if not line.startswith(drop + " ")]
    assert len(lines) == len(text.splitlines()) - 1
    netlist = tmp_path / "biquad.spice"
    netlist.write_text("\n".join(lines) + "\n")
    gds = tmp_path / "biquad.gds"
    run = subprocess.run([sys.executable, "-m", "lepsizer.layout", "biquad", str(netlist), str(gds)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert says in run.stderr
    assert not gds.exists()


@needs_kit
def test_resistor_rings_tied_to_dummy_straps(generator):
    from lepsizer.layout.rings import TAP_WIDTH
    vias = [instance for instance in generator.design.instances.values() if instance.cellname.startswith("via_Metal1_Metal2")]
    for array in generator.resistor_arrays:
        x = array.ring.inner[0] - TAP_WIDTH // 2
        tied = [via for via in vias if int(via.xy[0]) == x and array.ring.inner[1] < via.xy[1] < array.ring.inner[3]]
        assert len(tied) == 4, array.name


@needs_kit
def test_lead_outside_its_ring_refused(built, monkeypatch):
    from lepsizer import netlist
    from lepsizer.layout import arrays, biquad
    _, path = built
    monkeypatch.setattr(arrays, "LEAD_TRACKS", 1)
    with pytest.raises(LayoutError, match="leaves its ring"):
        biquad.Generator(netlist.read(path, "biquad"), "biquad", path).build()


@needs_kit
def test_mim_area_as_sized(built, gds):
    from lepsizer import bias, biquad, rules, size, target, trim
    _, path = built
    sizing, _ = trim.from_netlist(path, target.load(ROOT / "targets" / "bandpass_10k_q5.toml"))
    sizing.cells = biquad.cell_plates(size.size_opamp().miller_side, bias.BiasTargets().decoupling_side)
    predicted = sum(biquad.plates(sizing).values()) / 1e-12
    layout, top = rules.read(gds)
    drawn = rules.flat(layout, top, "MIM").area() * (layout.dbu ** 2)
    assert drawn == pytest.approx(predicted, abs=1.0)
    assert 45000 < drawn < 46000


@needs_kit
def test_biquad_within_untrimmed_outline(gds):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    assert box.width() <= 780.33 and box.height() <= 335.07


@needs_kit
def test_trims_reach_channel_over_column(generator):
    over = generator.channel.over
    for net in CODE:
        assert len(over[net]) == 2, net
    for net in ("n1", "m1", "n2", "m2"):
        assert len(over[net]) == 1, net
        y = over[net][0][0]
        opamp = next(device for device in generator.instances if device.model == "opamp"
                     and device.nets[3] == net.replace("m", "n"))
        box = generator.boxes[opamp.name]
        assert box[1] < y < box[3], net


# the trim cell from the same netlist

@pytest.fixture(scope="module")
def trim_cell(built):
    from lepsizer import netlist
    from lepsizer.layout import trim
    _, path = built
    cell = trim.Generator(netlist.read(path, "trim"), "trim")
    cell.build()
    return cell


@needs_kit
def test_trim_labels_its_ports(built, tmp_path):
    _, path = built
    target = tmp_path / "trim.gds"
    run = subprocess.run([sys.executable, "-m", "lepsizer.layout", "trim", str(path), str(target)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(target))
    top = layout.top_cell()
    texts = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each(db.Shapes.STexts)}
    assert texts == TRIM_PORTS


@needs_kit
def test_trim_row_ends_in_dummies_segments_inside(trim_cell):
    units = {device.name: device for device in trim_cell.chain.units}
    placed = sorted((instance for instance in trim_cell.design.instances.values() if instance.cellname == "rppd"
                     and instance.name in {*units, *(dummy.name for dummy in trim_cell.array.dummies)}),
                    key=lambda instance: instance.xy[0])
    names = [instance.name for instance in placed]
    assert [name.startswith("XRD") for name in names] == [True] + [False] * 20 + [True]
    segments = [k for k, name in enumerate(names) if name.startswith("XS")]
    assert len(segments) == 7 and 0 < min(segments) and max(segments) < len(names) - 2
    assert len({int(instance.xy[1]) for instance in placed}) == 1


@needs_kit
def test_trim_gates_across_segments_stand_highest(trim_cell):
    nodes = set(trim_cell.nodes())
    across = [row for row in trim_cell.rows if set(row.columns) <= nodes]
    others = [row for row in trim_cell.rows if row not in across]
    assert len(across) >= 14
    assert min(row.y for row in across) > max(row.y for row in others)
    for name in ("F", "tap5", "tap4"):
        ys = [y for y, _ in trim_cell.channel.straps[name]]
        assert max(ys) - min(ys) < 40000, name


@needs_kit
def test_trim_rules_pass(built, tmp_path):
    from lepsizer import rules
    _, path = built
    target = tmp_path / "trim.gds"
    run = subprocess.run([sys.executable, "-m", "lepsizer.layout", "trim", str(path), str(target)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    rings = rules.guard_ring(target)
    assert rings.passed and (rings.nmos, rings.pmos) == (63, 66)
    assert rules.latchup_tie_distance(target).passed
    assert rules.wide_metal_spacing(target).passed


@needs_kit
@pytest.mark.parametrize("old, new, says", [
    ("XRD[2] VSS VSS VSS rppd w=0.5e-6 l=97.26e-6", "XRD[2] VSS VSS VSS rppd w=0.5e-6 l=90e-6", "dummy"),
    ("sg13_hv_nmos w=0.46u", "sg13_hv_nmos w=0.465u", "no multiple of 10 nm"),
])
def test_trim_refusals_write_no_gds(built, tmp_path, old, new, says):
    _, path = built
    text = path.read_text()
    head, tail = text.split(".subckt trim", 1)
    assert old in tail
    netlist = tmp_path / "trim.spice"
    netlist.write_text(head + ".subckt trim" + tail.replace(old, new, 1))
    gds = tmp_path / "trim.gds"
    run = subprocess.run([sys.executable, "-m", "lepsizer.layout", "trim", str(netlist), str(gds)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert says in run.stderr
    assert not gds.exists()
