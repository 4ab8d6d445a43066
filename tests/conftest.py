import os
import shutil
import subprocess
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


@pytest.fixture
def tree(tmp_path):
    """A copy of the sources that the build reads, with a build folder of its own."""
    copy = tmp_path / "tree"
    for name in ("xschem", "layout", "signoff"):
        shutil.copytree(ROOT / name, copy / name)
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    return copy
