import re
import subprocess

import pytest

from conftest import CASES, ROOT

BOLTZMANN = 1.380649e-23
FIGURES = ("temperature",) + tuple(f"{device}_{name}" for device in ("narrow", "wide")
                                   for name in ("gds", "gm", "gbd", "ids_vdseff", "nyquist", "noise", "ratio"))
NUMBER = r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?"


def read(log):
    """The figures of a sim/noise log by name, or a ValueError naming the first one missing or garbled."""
    figures = {}
    for name in FIGURES:
        lines = re.findall(rf"(?m)^{name} (.*)$", log)
        if len(lines) != 1:
            raise ValueError(f"{name}: {len(lines)} lines in the log")
        if not re.fullmatch(NUMBER, lines[0].strip()):
            raise ValueError(f"{name}: garbled value {lines[0]!r}")
        figures[name] = float(lines[0])
    return figures


def figures_target(log):
    return subprocess.run(["make", "-C", str(ROOT / "sim" / "noise"), "--no-print-directory", "figures", f"LOG={log}"],
                          capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    run = tmp_path_factory.mktemp("noise")
    result = subprocess.run(["make", "-C", str(ROOT / "sim" / "noise"), "typical", f"RUN={run}"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return (run / "tt" / "noise.log").read_text()


def test_narrow_finger_is_held_down_by_the_floor(typical):
    figures = read(typical)
    assert figures["narrow_ids_vdseff"] < 1e-9
    assert 0 < figures["narrow_ratio"] < 0.2


def test_wide_finger_gives_the_holistic_figure(typical):
    figures = read(typical)
    assert figures["wide_ids_vdseff"] > 1e-9
    assert 0.70 <= figures["wide_ratio"] <= 0.80


def test_nyquist_figure_matches_the_operating_point(typical):
    figures = read(typical)
    assert figures["temperature"] == 27
    # the op's gbd holds ngspice's 1 pS gmin, which is also inside Re(Z)
    conductance = figures["narrow_gds"] + figures["narrow_gm"] + figures["narrow_gbd"]
    hand = 4 * BOLTZMANN * (figures["temperature"] + 273.15) / conductance
    # the drain junction is 1.3 % of the node's conductance at tt, so the bound tells whether it was counted
    assert figures["narrow_nyquist"] == pytest.approx(hand, rel=0.005)


def test_missing_or_garbled_figure_fails(typical, tmp_path):
    missing = tmp_path / "missing.log"
    missing.write_text(re.sub(r"(?m)^wide_noise .*\n", "", typical))
    with pytest.raises(ValueError, match="narrow_ratio: garbled"):
        read((CASES / "noise_garbled.txt").read_text())
    with pytest.raises(ValueError, match="wide_noise: 0 lines"):
        read(missing.read_text())
    for log in (CASES / "noise_garbled.txt", missing, tmp_path / "absent.log"):
        result = figures_target(log)
        assert result.returncode != 0
        assert "noise:" in result.stdout
