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
