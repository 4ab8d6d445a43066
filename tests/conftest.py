import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"


def draw(params, out):
    """Run the layout script on a parameter file; the finished process."""
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, ENVDET_PARAMS=str(params), ENVDET_OUT=str(out))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(ROOT / "layout" / "batch.tcl")],
                          env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)


@pytest.fixture
def params(tmp_path):
    """A copy of the block's parameter file with some lines added after it."""
    def write(*lines, source=ROOT / "layout" / "envdet_params.tcl"):
        path = tmp_path / "params.tcl"
        path.write_text(source.read_text() + "\n".join(lines) + "\n")
        return path
    return write


def copy_tree(folder):
    """A copy of the sources that the build reads, with a build folder of its own sharing the venv."""
    copy = folder / "tree"
    for name in ("xschem", "layout", "signoff", "arledsizer", "benches"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    (copy / "build").mkdir()
    if not (Path(sys.prefix) / "ready").exists():
        pytest.fail("the tests run from the project's build/venv (make test)")
    (copy / "build" / "venv").symlink_to(Path(sys.prefix))
    return copy


@pytest.fixture
def tree(tmp_path):
    return copy_tree(tmp_path)


@pytest.fixture(scope="session")
def small_gds(tmp_path_factory):
    """The layout of tests/cases/well_params.tcl, a one-stage detector with a small ladder."""
    out = tmp_path_factory.mktemp("small")
    result = draw(CASES / "well_params.tcl", out)
    assert result.returncode == 0, result.stderr[-2000:]
    return out / "envdet.gds"


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """A tree with the schematic netlist, the layout and the judged netlist built from source."""
    copy = copy_tree(tmp_path_factory.mktemp("built"))
    result = subprocess.run(["make", "-C", str(copy), "netlist", "layout", "well"], capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return copy


def run_bench(bench, case, folder, params, init=()):
    """A bench deck of benches/ on a stand-in cell with the given .param line and .spiceinit lines: its log,
    or an error with the log."""
    # signoff fills in $ROOT, also inside .control, where the decks source benches/codes.ctl
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT)).split("\n", 1)
    folder.mkdir()
    (folder / ".spiceinit").write_text("\n".join(("set num_threads=1",) + tuple(init)) + "\n")
    (folder / "run.sp").write_text(f"{deck[0]}\n.param {params}\n.include {case}\n{deck[1]}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    if result.returncode or re.search(r"(?mi)^\s*error|singular matrix|failed", log):
        raise RuntimeError(log[-3000:])
    return log


def refused(result, *words):
    """A command that ended with status 2 and one line on stderr naming every word."""
    lines = result.stderr.strip().splitlines()
    return result.returncode == 2 and len(lines) == 1 and all(word in lines[0] for word in words)


def well_command(*args):
    return subprocess.run([sys.executable, "-m", "arledsizer.well", *map(str, args)], capture_output=True,
                          text=True, cwd=ROOT, timeout=120)
