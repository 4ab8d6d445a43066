import re
import subprocess

import pytest

from arledsizer import check, extraction, model, tables, well
from conftest import PDK_ROOT, ROOT

CARRIER = 109e6


def solve(folder, netlist, lines):
    """R_in at the carrier with vbulk held, and whatever else the lines print."""
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "cell.spice").write_text(netlist)
    ports = next(line.split()[2:] for line in netlist.splitlines() if line.startswith(".subckt envdet"))
    codes = " 0" * (len(ports) - 7)
    deck = [
        "well loss at the carrier",
        f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".include cell.spice",
        f"xdut rf outp outn vcm vbulk vdd vss{codes} envdet",
        "vrf rf 0 dc 0 ac 1", "vbulk vbulk 0 0.164", "vdd vdd 0 0.4", "vcm vcm 0 0", "vss vss 0 0",
        "cp outp 0 0.4p", "cn outn 0 0.4p",
        ".control", f"ac lin 1 {CARRIER:g} {CARRIER:g}",
        "let g = real(-i(vrf) / v(rf))", "print g", *lines, ".endc", ".end",
    ]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    if result.returncode or re.search(r"(?mi)^\s*error|singular matrix", log):
        raise RuntimeError(log[-3000:])
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", log)}


def base(net):
    return net.split("__")[0]


def sensed(text, devices):
    """Magic's netlist with vbulk as one node and each device's fingers on a sense source to it."""
    nodes = {frozenset(device.nets): f"sense{k}" for k, device in enumerate(devices)}
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "RC" and base(words[1]) == base(words[2]) == "vbulk":
            continue
        if words and not line.startswith((".", "*")):
            words = ["vbulk" if base(word) == "vbulk" else word for word in words]
            line = " ".join(words)
        # the ladder's nfets keep their bodies on their sources or on vss
        if words and words[0][0] in "Xx" and "nfet" in line and words[4] == "vbulk":
            words[4] = nodes[frozenset((base(words[1]), base(words[3])))]
            line = " ".join(words)
        if line.startswith(".ends"):
            lines += [f"v{node} {node} vbulk 0" for node in nodes.values()]
        lines.append(line)
    return "\n".join(lines) + "\n", list(nodes.values())


def test_held_loss_matches_the_lumped_body_figure(built, tmp_path):
    drawn = well.from_gds(built / "build" / "gds" / "envdet.gds")
    resistors = {element.device: element.value for element in well.network(drawn).elements
                 if element.name.startswith("Rpw_")}
    text, nodes = sensed((built / "build" / "extracted" / "envdet.spice").read_text(), drawn.devices)
    printed = solve(tmp_path / "sense", text,
                    [f"let {node} = abs(v.xdut.v{node}#branch)" for node in nodes] + [f"print {node}" for node in nodes])
    # body current of a finger is 1/12 of its device's and its resistor 12 times, so a device sums as one
    loss = sum(printed[node] ** 2 * resistors[device.name] for node, device in zip(nodes, drawn.devices))
    hand = 1 / (printed["g"] + loss)
    judged = solve(tmp_path / "judged", (built / "build" / "well" / "envdet.spice").read_text(), [])
    assert 1 / judged["g"] == pytest.approx(hand, rel=0.20)
    # with the body loss above the rest, a doubled or halved resistor moves R_in past 20 %
    assert loss > printed["g"]


def judged_rin(folder, netlist, tap):
    """ngspice's R_in of the judged netlist at tt, 0.4 V and vbulk 0.1 V, held or through a tap with
    the ladder's gates on vbulk taken out."""
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if tap and words and words[0][0] in "Xx" and "vbulk" in (base(words[1]), base(words[3])):
            continue
        lines.append(line)
    (folder / "cell.spice").write_text("\n".join(lines) + "\n")
    codes = " 0" * (len(check.ports(folder / "cell.spice")) - len(check.PORTS))
    feed = (["vtap tap 0 0.1", f"rtap tap vbulk {tap:g}", "ctap vbulk 0 10f"] if tap else ["vbulk vbulk 0 0.1"])
    deck = [
        "judged R_in",
        f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".option gmin=1e-15", ".include cell.spice",
        f"xdut rf outp outn vcm vbulk vdd vss{codes} envdet",
        "vrf rf 0 dc 0 ac 1", "vdd vdd 0 0.4", "vcm vcm 0 0", "vss vss 0 0", *feed,
        "cp outp 0 0.4p", "cn outn 0 0.4p",
        ".control", f"ac lin 1 {CARRIER:g} {CARRIER:g}",
        "let r = 1 / real(-i(vrf) / v(rf))", "print r", ".endc", ".end",
    ]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    found = re.search(r"(?m)^r\s+=\s+([-+0-9.eE]+)\s*$", result.stdout)
    assert found, (result.stdout + result.stderr)[-3000:]
    return float(found.group(1))


@pytest.mark.parametrize("tap", [None, 35e6])
def test_model_r_in_on_the_judged_netlist(built, tmp_path, tap):
    params = built / "layout" / "envdet_params.tcl"
    path = built / "build" / "well" / "envdet.spice"
    drawn, network, wires = extraction.judged(params, path)
    start = model.Point(sizes=model.Sizes.from_params(params))
    # not at vbulk 0 V: there every device sits on the tables' step at 0 V, and ngspice's side of it
    # follows how magic named each finger's drain and source
    point = start.at(vbulk=0.1, vdd=0.4, gmin=1e-15, instances=start.sizes.fingers, tap=tap)
    predicted = model.Detector(point, tables.Table(point.sizes.flavour, ROOT / "data" / "tables"), network, drawn,
                               wires).predict()
    assert check.within(predicted.rin, judged_rin(tmp_path / "judged", path.read_text(), tap), check.TOLERANCE["rin"])
