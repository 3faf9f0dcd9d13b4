import math

import numpy as np
import pytest

from lepsizer import gmid, kit, spice

THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19


# Synthetic tables

def synthetic_rows(lengths=(1e-6, 4e-6), drains=(0.8,)):
    """gm/ID falls from 30 to 3 over VGS; ID/W falls and gm/gds rises with L."""
    vgs = np.linspace(0.3, 1.2, 10)
    gm_id = np.linspace(30, 3, 10)
    rows = []
    for length in lengths:
        scale = length / 1e-6
        for vds in drains:
            for index in range(10):
                rows.append([length, vds, vgs[index], 1e-3 * (index + 1) / scale, gm_id[index],
                             50 * scale, 1e9 / scale ** 2, 1e-9 * scale, 0.5 + 0.01 * index,
                             0.3 - 0.02 * index])
    return rows


def test_lookup_on_a_grid_length():
    table = gmid.Table("sg13_hv_nmos", "tt", 27, synthetic_rows())
    # Between the points at gm/ID 24 (VGS 0.5, VTH 0.52) and 21 (VGS 0.6, VTH 0.53)
    point = table.lookup(1e-6, 22.5)
    assert point["vgs"] == pytest.approx(0.55)
    assert point["vth"] == pytest.approx(0.525)
    assert point["vdsat"] == pytest.approx(0.25)
    assert point["id_w"] == pytest.approx(math.sqrt(3e-3 * 4e-3))
    assert table.vgs(1e-6, 30) == pytest.approx(0.3)
    assert table.vgs(1e-6, 3) == pytest.approx(1.2)


def test_lookup_between_lengths_in_both_orders():
    table = gmid.Table("sg13_hv_nmos", "tt", 27, synthetic_rows())
    point = table.lookup(2e-6, 30)
    # ID/W falls with L, gm/gds rises: both land on the geometric mean
    assert point["id_w"] == pytest.approx(math.sqrt(1e-3 * 0.25e-3))
    assert point["gm_gds"] == pytest.approx(math.sqrt(50 * 200))
    assert table.gain(2e-6, 30) == pytest.approx(100)
    assert table.id_w(1e-6, 30) > table.id_w(2e-6, 30) > table.id_w(4e-6, 30)
    assert table.ft(1e-6, 30) > table.ft(2e-6, 30) > table.ft(4e-6, 30)


def test_lookup_limits():
    table = gmid.Table("sg13_hv_nmos", "tt", 27, synthetic_rows())
    assert table.gm_id_range(1e-6) == (3, 30)
    for length, gm_id, vds in ((1e-6, 30.001, 0.8), (1e-6, 2.999, 0.8), (4.001e-6, 10, 0.8),
                               (0.999e-6, 10, 0.8), (1e-6, 10, 0.4)):
        with pytest.raises(ValueError):
            table.lookup(length, gm_id, vds)


def test_gm_id_must_fall_above_its_peak():
    rows = synthetic_rows(lengths=(1e-6,))
    rows[6][4] = rows[5][4]
    with pytest.raises(gmid.TableError, match="fall strictly"):
        gmid.Table("sg13_hv_nmos", "tt", 27, rows)


# Files

def test_garbled_tables_fail(tmp_path):
    path = tmp_path / "table.csv"
    gmid.Table("sg13_hv_nmos", "tt", 27, synthetic_rows()).write(path)
    assert gmid.Table.read(path, "sg13_hv_nmos", "tt", 27).lookup(1e-6, 30)["vgs"] == pytest.approx(0.3)
    good = path.read_text().splitlines()
    garbles = {
        "first line": good[1:],
        "header": good[:3] + ["length,vds,vgs,id_w"] + good[4:],
        "numeric": good[:6] + [good[6].replace(",", ",x", 1)] + good[7:],
        "fields": good[:6] + [good[6] + ",1"] + good[7:],
        "points": good[:-5],
        "positive": good[:5] + ["1e-06,0.8,0.4,-0.002,27,50,1e+09,1e-09,0.51,0.28"] + good[6:],
    }
    for name, lines in garbles.items():
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(gmid.TableError):
            gmid.Table.read(path, "sg13_hv_nmos", "tt", 27)
    with pytest.raises(gmid.TableError, match="missing"):
        gmid.Table.read(tmp_path / "absent.csv", "sg13_hv_nmos", "tt", 27)


def test_committed_tables_match_the_generator(tmp_path):
    paths = gmid.generate(tmp_path / "gmid", gmid.WORKERS, tmp_path / "runs")
    assert len(paths) == len(gmid.DEVICES) * len(gmid.CORNERS)
    for path in paths:
        committed = np.loadtxt(gmid.DATA / path.name, delimiter=",", skiprows=4)
        fresh = np.loadtxt(path, delimiter=",", skiprows=4)
        assert committed.shape == fresh.shape, f"{path.name} is stale, run python3 -m lepsizer.gmid"
        assert np.allclose(committed, fresh, rtol=1e-5, atol=0), f"{path.name} is stale"


# Physics

def test_tables_against_hand_figures():
    nmos = gmid.Table.load("sg13_hv_nmos")
    pmos = gmid.Table.load("sg13_hv_pmos")
    for table in (nmos, pmos):
        low, high = table.gm_id_range(2e-6)
        # Weak inversion: 1/(n UT) with n between 1 and 1.6
        assert 1 / (1.6 * THERMAL_VOLTAGE) < high < 1 / THERMAL_VOLTAGE
        assert low < 3
    for gm_id in (8, 12, 16):
        assert nmos.id_w(2e-6, gm_id) > 2 * pmos.id_w(2e-6, gm_id)
    cold = gmid.Table.load("sg13_hv_nmos", "ss", -40)
    assert cold.gm_id_range(2e-6)[1] > nmos.gm_id_range(2e-6)[1] + 5


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_table_point_against_small_signal_run(device, tmp_path):
    """gm, gds and Cgg from AC source currents, not from the model's operating-point values."""
    sign = gmid.polarity(device)
    length, gm_id, frequency = 2e-6, 12.0, 1e6
    point = gmid.Table.load(device).lookup(length, gm_id)
    text = f"""* small-signal check of {device}
.lib {kit.models() / 'cornerMOShv.lib'} mos_tt
.temp 27
vg g 0 dc {sign * point['vgs']:.9g} ac 1
vd d 0 dc {sign * gmid.VDS} ac 0
xm d g 0 0 {device} w=10u l=2u ng=1
.control
op
let drain = abs(i(vd))
print drain
ac lin 1 {frequency} {frequency}
let gm = abs(real(i(vd)))
let cgg = abs(imag(i(vg))) / (2 * pi * {frequency})
print gm cgg
alter vg ac = 0
alter vd ac = 1
ac lin 1 {frequency} {frequency}
let gds = abs(real(i(vd)))
print gds
.endc
.end
"""
    measured = spice.run(spice.Deck("check", text, measures=("drain", "gm", "cgg", "gds")), tmp_path).measures
    assert measured["gm"] / measured["drain"] == pytest.approx(gm_id, rel=0.01)
    assert measured["drain"] / gmid.WIDTH == pytest.approx(point["id_w"], rel=0.02)
    assert measured["gm"] / measured["gds"] == pytest.approx(point["gm_gds"], rel=0.02)
    assert measured["gm"] / (2 * math.pi * measured["cgg"]) == pytest.approx(point["ft"], rel=0.02)
