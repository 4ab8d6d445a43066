import json
import shutil
import subprocess
import sys

import numpy as np
import pytest

from arledsizer import kit, spice, tables, well
from conftest import ROOT

TABLES = ROOT / "data" / "tables"
LVT = "nfet_01v8_lvt"


def refused(result, *words):
    lines = result.stderr.strip().splitlines()
    return result.returncode == 2 and len(lines) == 1 and all(word in lines[0] for word in words)


# refused tables

def test_missing_table_is_refused(tmp_path):
    with pytest.raises(tables.TableError, match="table not found"):
        tables.Table(LVT, tmp_path)


def test_truncated_table_is_refused(tmp_path):
    data = (TABLES / f"{LVT}.npz").read_bytes()
    (tmp_path / f"{LVT}.npz").write_bytes(data[:len(data) // 2])
    with pytest.raises(tables.TableError, match="truncated or garbled"):
        tables.Table(LVT, tmp_path)


def test_table_of_another_flavour_is_refused(tmp_path):
    shutil.copy(TABLES / "nfet_01v8.npz", tmp_path / f"{LVT}.npz")
    with pytest.raises(tables.TableError, match="holds nfet_01v8, not nfet_01v8_lvt"):
        tables.Table(LVT, tmp_path)


def test_garbled_metadata_is_refused(tmp_path):
    with np.load(TABLES / f"{LVT}.npz") as data:
        arrays = {key: data[key] for key in data.files}
    arrays["meta"] = np.array("{flavour")
    np.savez(tmp_path / f"{LVT}.npz", **arrays)
    with pytest.raises(tables.TableError, match="garbled metadata"):
        tables.Table(LVT, tmp_path)


def test_table_with_a_short_array_is_refused(tmp_path):
    with np.load(TABLES / f"{LVT}.npz") as data:
        arrays = {key: data[key] for key in data.files}
    arrays["unit_g_dd"] = arrays["unit_g_dd"][..., :-1]
    np.savez(tmp_path / f"{LVT}.npz", **arrays)
    with pytest.raises(tables.TableError, match="unit_g_dd has shape"):
        tables.Table(LVT, tmp_path)


def test_unknown_flavour_is_refused():
    with pytest.raises(kit.KitError, match="'nokit'"):
        tables.Table("nokit", TABLES)


@pytest.mark.parametrize("length, finger", [(0.1, 5.0), (0.35, 0.3), (25.0, 5.0)])
def test_size_outside_every_bin_is_refused(length, finger):
    with pytest.raises(kit.KitError, match="outside every model bin"):
        tables.Table(LVT, TABLES).unit("tt", 27, length, finger)


def test_size_inside_a_bin_but_beyond_the_table_is_refused():
    with pytest.raises(tables.TableError, match="outside the table"):
        tables.Table(LVT, TABLES).unit("tt", 27, 0.35, 40.0)


def test_command_refuses_an_unknown_flavour():
    result = subprocess.run([sys.executable, "-m", "arledsizer.tables", "--flavour", "nokit"], capture_output=True,
                            text=True, cwd=ROOT, timeout=60)
    assert refused(result, "nokit")


# contents

@pytest.mark.parametrize("flavour", kit.FLAVOURS)
def test_every_flavour_has_its_table(flavour):
    table = tables.Table(flavour, TABLES)
    assert table.meta["command"] == "make tables"
    assert table.corners == list(kit.CORNERS) and table.temperatures == list(kit.TEMPERATURES)


def test_well_capacitance_matches_the_junction_formula():
    # the table's pw2dn probe against the model parameters that well.junction carries, tt
    area, edge = tables.Table(LVT, TABLES).well("tt", 27, 0.236)
    assert area * 901 == pytest.approx(well.junction(901, 0, 0.236, "tt"), rel=0.02)
    assert edge * 245 == pytest.approx(well.junction(0, 245, 0.236, "tt"), rel=0.02)


def test_units_add_up_to_one_drawn_device(tmp_path):
    """Twelve table units and the gmin of eleven fewer instances against the kit's device of
    12 fingers of 5 um, drain and gate at v, body at 164 mV."""
    from arledsizer import model
    point = model.Point(sizes=model.Sizes(width=60.0, fingers=12))
    detector = model.Detector(point, tables.Table(LVT, TABLES))
    deck = [f"one device\n.lib {kit.library()} tt\n.temp 27"]
    area_d, area_s, edge_d, edge_s = kit.junctions(60, 12)
    deck.append(f"x1 d d 0 b sky130_fd_pr__{LVT} l=0.35 w=60 nf=12 ad={area_d:g} as={area_s:g} pd={edge_d:g} "
                f"ps={edge_s:g}")
    deck.append("vd d 0 dc 0 ac 1\nvb b 0 dc 0.164\n.control\nset filetype=binary\nset appendwrite")
    for volts in (-0.02, 0.0, 0.02):
        deck.append(f"alter vd dc = {volts}\nop\nwrite device.raw\nac lin 1 1meg 1meg\nwrite device.raw")
    deck.append(".endc\n.end\n")
    spice.run("\n".join(deck), tmp_path, "device")
    plots = spice.read_raw(tmp_path / "device.raw")
    for k, volts in enumerate((-0.02, 0.0, 0.02)):
        unit = detector.assembly.unit.evaluate(volts, 0.164)
        junction = detector.assembly.junction(0.164 - volts, "d")
        into = 12 * unit["i_d"][0] - junction["i"]
        admittance = 12 * (unit["g_dd"][0] + 2j * np.pi * 1e6 * unit["c_dd"][0]) \
            + junction["g"] + 2j * np.pi * 1e6 * junction["c"]
        assert into == pytest.approx(-plots[2 * k][1]["i(vd)"][0].real, rel=0.02, abs=2e-14)
        assert admittance.real == pytest.approx(-plots[2 * k + 1][1]["i(vd)"][0].real, rel=0.02)
        assert admittance.imag == pytest.approx(-plots[2 * k + 1][1]["i(vd)"][0].imag, rel=0.02)


def test_table_rebuilds_from_source(tmp_path):
    """One corner and temperature of the committed table, built again."""
    path, = tables.build(LVT, tmp_path / "out", tmp_path / "work", corners=("tt",), temperatures=(27.0,),
                        log=lambda line: None)
    with np.load(path) as fresh, np.load(TABLES / f"{LVT}.npz") as kept:
        meta = json.loads(str(kept["meta"]))
        corner, temperature = meta["corners"].index("tt"), meta["temperatures"].index(27.0)
        for key in fresh.files:
            if key.startswith(("unit_", "gate_", "junction_", "well_")):
                assert np.allclose(fresh[key][0, 0], kept[key][corner, temperature], rtol=1e-5, atol=1e-30), key


def _sweep(folder, corner, body):
    """The table's unit of 5 um at L = 0.35 um on a grid of 50 uV around 0 V and its body voltage."""
    area_d, area_s, edge_d, edge_s = tables.share(5.0, tables.FINGERS)
    deck = (f"fine sweep\n.lib {kit.library()} {corner}\n.temp 27\n"
            f"x1 d d 0 b sky130_fd_pr__{LVT} l=0.35 w=5 nf=1 ad={area_d:g} as={area_s:g} pd={edge_d:g} ps={edge_s:g}\n"
            f"vd d 0 dc 0\nvb b 0 dc {body}\n.option reltol=1e-9 abstol=1e-20\n.control\nset filetype=binary\n"
            f"dc vd -0.003 0.003 5e-5 vb {body - 0.001:g} {body + 0.001:g} 5e-5\nwrite sweep.raw\n.endc\n.end\n")
    spice.run(deck, folder, "sweep")
    (_, vectors), = spice.read_raw(folder / "sweep.raw")
    volts = np.round(np.arange(-0.003, 0.003 + 1e-9, 5e-5), 7)
    bodies = body + np.round(np.arange(-0.001, 0.001 + 1e-9, 5e-5), 7)
    return volts, bodies, -vectors["i(vd)"].real.reshape(len(bodies), len(volts))


def _bilinear(volts, bodies, grid, v, u):
    i = np.clip(np.searchsorted(bodies, u) - 1, 0, len(bodies) - 2)
    k = np.clip(np.searchsorted(volts, v) - 1, 0, len(volts) - 2)
    s, t = (u - bodies[i]) / (bodies[i + 1] - bodies[i]), (v - volts[k]) / (volts[k + 1] - volts[k])
    return ((1 - s) * ((1 - t) * grid[i, k] + t * grid[i, k + 1])
            + s * ((1 - t) * grid[i + 1, k] + t * grid[i + 1, k + 1]))


@pytest.mark.parametrize("corner, body", [("tt", 0.08), ("ss", 0.0775)])
def test_rectified_current_against_a_fine_sweep(tmp_path, corner, body):
    """The mean of the unit's current over a 0.75 mV swing, less its value at the centre, against a
    sweep 50 uV apart, between body rows, for the diode whose drain swings and the one whose source
    does, on both sides of the step at 0 V and across it."""
    volts, bodies, grid = _sweep(tmp_path, corner, body)
    unit = tables.Table(LVT, TABLES).unit(corner, 27.0, 0.35, 5.0)
    theta = 2 * np.pi * np.arange(256) / 256
    swing = 0.75e-3 * np.cos(theta)
    for centre in (-2e-3, -1e-3, -3e-4, 0.0, 3e-4, 1e-3, 2e-3):
        for v, u in ((centre + swing, body + 0 * swing), (centre - swing, body - swing)):
            swept = _bilinear(volts, bodies, grid, v, u).mean() - _bilinear(volts, bodies, grid, centre, body)
            tabled = unit.evaluate(v, u)["i_d"].mean() - unit.evaluate(centre, body)["i_d"][0]
            assert tabled == pytest.approx(swept, rel=0.02), (centre, "source" if u[0] != body else "drain")
