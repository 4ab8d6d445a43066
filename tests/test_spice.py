import pytest

from arledsizer import report, spice

NETLIST = """* two fingers on pieces of one net
.subckt cell a b
X0 a__1 b a__2 vss sky130_fd_pr__nfet_01v8 ad=1 as=1
+ pd=4 ps=4 w=1 l=0.15
X1 a__2 b a vss sky130_fd_pr__nfet_01v8 ad=3 as=1 pd=8 ps=4 w=1 l=0.15
R0 a__1 a__2 5.0
C0 a__1 b 1f
.ends
"""


def test_continuations_are_folded():
    lines = spice.logical_lines(NETLIST)
    assert lines[2].endswith("pd=4 ps=4 w=1 l=0.15")
    assert len(lines) == 7


def test_subcircuit_bounds_and_refusals():
    lines = spice.logical_lines(NETLIST)
    assert spice.subcircuit(lines, "cell") == (1, 6)
    with pytest.raises(spice.SpiceError, match="no .subckt other"):
        spice.subcircuit(lines, "other")
    with pytest.raises(spice.SpiceError, match="has no .ends"):
        spice.subcircuit(lines[:-1], "cell")


def test_joining_drops_the_wires_within_a_net_and_merging_averages_the_fingers():
    lines = spice.logical_lines(NETLIST)
    joined, dropped = spice.join_nets(lines, 1, 6, lambda net: net == "a")
    assert dropped == 1
    assert "C0 a b 1f" in joined
    merged, removed = spice.merge_fingers(joined, 1, 5, lambda net: net in ("a", "b", "vss"))
    assert removed == 1
    assert "X0 a b a vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=1 l=0.15 m=2" in merged


@pytest.mark.parametrize("word", ["", "f1", "1..2", "meg"])
def test_a_word_that_is_no_number_is_refused(word):
    with pytest.raises(ValueError):
        spice.number(word)


def test_echoed_figures_need_every_name_and_a_number():
    assert spice.echoed("figure rin 1e6\n  figure cin 5e-13 \n", "log", ("rin", "cin")) == {"rin": 1e6, "cin": 5e-13}
    with pytest.raises(spice.SpiceError, match="no cin"):
        spice.echoed("figure rin 1e6\n", "log", ("rin", "cin"))
    with pytest.raises(spice.SpiceError, match="'1e6x' is not a number"):
        spice.echoed("figure rin 1e6x\n", "log", ("rin",))


def test_printed_figures_take_the_last_of_a_name_and_leave_others():
    log = "code = 3\nrin_kohm = 900\nother = x\ncode = 4\n"
    assert spice.printed(log, "log", ("code", "rin_kohm")) == {"code": 4.0, "rin_kohm": 900.0}


def test_rst_table_pads_every_column():
    lines = report.rst_table(("a", "figure"), [("long cell", "1"), ("x", "22")])
    assert lines == ["=========  ======", "a          figure", "=========  ======", "long cell  1",
                     "x          22", "=========  ======", ""]
