import math
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from arledsizer import kit, ladder, model, params, switch, sweep, tables
from arledsizer.topology import ModelError

LIMITS = sweep.limits()
GOOD = {"rin": 2e6, "cin": 0.5e-12, "bandwidth": 50.0, "ratio": 1.95, "ratio_step": 0.0, "current": 0.1e-9,
        "forward": 0.15, "step": 0.004}


def rows_of(**changes):
    return {row.name: row for row in sweep.judge("ss", {**GOOD, **changes}, LIMITS, 33.3)}


def test_limits_are_the_specification_s():
    assert (LIMITS.rin, LIMITS.cin, LIMITS.ratio) == (750e3, pytest.approx(1.4e-12), 1.8)
    assert (LIMITS.current, LIMITS.forward, LIMITS.step) == (pytest.approx(1e-9), pytest.approx(0.1999), 0.0)


def test_a_point_clear_of_every_margin_holds():
    assert all(row.held for row in rows_of().values())


@pytest.mark.parametrize("name, key, past, inside, clear", [
    ("cin", "cin", 1.401e-12, 1.39e-12, 1.1e-12),
    ("rin", "rin", 749e3, 760e3, 1.7e6),
    ("bandwidth", "bandwidth", 33.29, 34.0, 37.0),
    ("ladder_current", "current", 1.001e-9, 0.99e-9, 0.9e-9),
    ("gain_ratio", "ratio", 1.799, 1.81, 1.82),
    ("forward_bias", "forward", 0.19995, 0.199, 0.195),
    ("monotonic", "step", -1e-4, 0.001, 0.003),
])
def test_each_limit_and_its_margin(name, key, past, inside, clear):
    # just past the limit, inside the limit but not its margin, clear of both
    assert not rows_of(**{key: past})[name].held
    assert not rows_of(**{key: inside})[name].held
    assert rows_of(**{key: clear})[name].held


def test_the_ratio_bar_holds_its_fall_over_one_code():
    assert rows_of(ratio=1.85)["gain_ratio"].held
    assert not rows_of(ratio=1.85, ratio_step=0.04)["gain_ratio"].held


def test_a_smaller_device_carries_a_wider_spread():
    sizes = model.Sizes(width=9.0, fingers=3)
    assert sweep.spread_scale(sizes) == pytest.approx(math.sqrt(10))
    assert sweep.spread_scale(model.Sizes(width=900.0, fingers=180)) == 1.0
    wide = {row.name: row for row in sweep.judge("ss", GOOD, LIMITS, 33.3)}
    narrow = {row.name: row for row in sweep.judge("ss", GOOD, LIMITS, 33.3, scale=3.0)}
    assert narrow["rin"].bar > wide["rin"].bar and narrow["cin"].bar < wide["cin"].bar
    assert narrow["ladder_current"].bar == wide["ladder_current"].bar


@pytest.mark.parametrize("figure", ["rin", "ratio_step"])
def test_a_missing_or_garbled_figure_fails(figure):
    with pytest.raises(ModelError):
        sweep.judge("ss", {key: value for key, value in GOOD.items() if key != figure}, LIMITS, 33.3)
    with pytest.raises(ModelError):
        sweep.judge("ss", {**GOOD, figure: float("nan")}, LIMITS, 33.3)


# pickers

def result(objective, cin=0.5e-12, name="a"):
    rows = sweep.judge("ss", {**GOOD, "cin": cin}, LIMITS, 33.3)
    return sweep.Result(name, model.Sizes(), sweep.LADDERS[0], [], rows, objective, 1.6e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_the_picker_takes_the_highest_objective_in_either_order(order):
    low, high = result(0.3, name="low"), result(0.9, name="high")
    assert sweep.pick([low, high][::order]).label == "high"


def test_the_picker_passes_over_an_infeasible_point_and_returns_none_without_one():
    better, worse = result(5.0, cin=2e-12, name="better"), result(1.0, name="worse")
    assert sweep.pick([better, worse]).label == "worse"
    assert sweep.pick([better]) is None
    assert sweep.pick(["an error", better]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_the_nearest_point_misses_least_in_either_order(order):
    far, near = result(1.0, cin=3e-12, name="far"), result(1.0, cin=1.5e-12, name="near")
    assert sweep.nearest([far, near][::order]).label == "near"
    assert sweep.nearest([far, near][::order]).binding.name == "cin"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_binding_pick_the_least_slack_in_either_order(order):
    rows = sweep.judge("tt", {**GOOD, "rin": 0.9e6}, LIMITS, 33.3) + sweep.judge("ss", {**GOOD, "rin": 0.84e6}, LIMITS, 33.3)
    if order < 0:
        rows = rows[::-1]
    worst = {row.name: row for row in sweep.worst(rows)}
    assert worst["rin"].corner == "ss"
    assert sweep.binding(sweep.worst(rows)).name == "rin"
    with pytest.raises(ModelError):
        sweep.binding([])


# a stand-in world: bandwidth 10 Hz a finger at code 0, rising with the code, and a ratio that falls
# with the code, so the narrowest point misses the ratio and a wider one holds it

class Standin(sweep.Bench):
    cin = 0.3e-12

    def __init__(self, context, sizes, stack, corner, temperature=None):
        self.context, self.sizes, self.stack, self.corner = context, sizes, stack, corner
        self._operating, self._bandwidth, self._meets = {}, {}, {}

    def operating(self, code):
        return SimpleNamespace(vbulk=0.01 * code, supply=2e-11, load=0.0, thevenin=0.0)

    def bandwidth(self, code):
        return 10.0 * self.sizes.fingers * (1 + code)

    def meets(self, code, target):
        return self.bandwidth(code) >= target

    def predict(self, code, peak=None):
        ratio = 2.0 - 0.08 * code ** 2
        branches = SimpleNamespace(peak=peak or 1.6e-3, upper=ratio - 1, lower=1.0)
        return SimpleNamespace(rin=2e6, cin=self.cin, ratio=ratio, branches=branches, ked=ratio, noise=1e-4,
                               av=50.0, objective=1.0 / self.sizes.fingers)


class StandinContext(sweep.Context):
    def prepare(self, keys, pool=None):
        pass

    def keys(self, config, corners=sweep.CORNERS, temperatures=None):
        return []

    def sizes(self, config, fingers):
        return model.Sizes(flavour=config.flavour, stages=config.stages, width=config.finger * fingers,
                           length=config.length, fingers=fingers)


@pytest.fixture
def standin(monkeypatch):
    monkeypatch.setattr(sweep, "Bench", Standin)
    monkeypatch.setattr(sweep, "ceiling", lambda context, config, fingers=None, corner="ss": 1e3)
    monkeypatch.setattr(sweep, "finger_range", lambda context, config: (2, 40))
    return StandinContext(sweep.Case())


def test_the_ratio_fails_at_the_smallest_width_and_the_larger_one_is_returned(standin):
    answer = sweep.size("nfet_01v8_lvt", standin, LIMITS, stages=(1,), multiples=(1.0,), log=lambda line: None)
    narrowest = min(result.sizes.fingers for result in answer.results)
    # two fingers trim ss at code 1, ratio 1.92 with 0.24 to lose over one code; four trim at code 0
    assert narrowest == 2
    assert not next(result for result in answer.results if result.sizes.fingers == 2).feasible
    assert answer.chosen.sizes.fingers == 4
    assert answer.chosen.corner("ss").code == 0


def test_a_flavour_with_no_feasible_point_names_its_binding_row(standin, monkeypatch):
    monkeypatch.setattr(Standin, "cin", 2e-12)
    answer = sweep.size("nfet_01v8_lvt", standin, LIMITS, stages=(1,), multiples=(1.0,), log=lambda line: None)
    assert answer.chosen is None
    assert answer.best.binding.name == "cin"


# refusals

@pytest.mark.parametrize("case", [sweep.Case(carrier=0.0), sweep.Case(carrier=-109e6), sweep.Case(bandwidth=0.0),
                                  sweep.Case(bandwidth=10.91e6), sweep.Case(vdd=0.0), sweep.Case(cload=-1e-12),
                                  sweep.Case(temperature=85.0)])
def test_a_bad_case_is_refused(case):
    with pytest.raises(ModelError):
        case.check()


def test_a_bandwidth_just_under_a_tenth_of_the_carrier_is_taken():
    assert sweep.Case(bandwidth=10.89e6).check()


def test_nokit_is_refused():
    with pytest.raises(kit.KitError):
        sweep.sweep(flavours=("nokit",))


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(tables.TableError):
        sweep.sweep(flavours=("nfet_01v8_lvt",), tables_folder=tmp_path)


def test_a_garbled_table_is_refused(tmp_path):
    (tmp_path / "nfet_01v8_lvt.npz").write_bytes(b"not a table")
    with pytest.raises(tables.TableError):
        sweep.sweep(flavours=("nfet_01v8_lvt",), tables_folder=tmp_path)


def test_a_missing_or_garbled_specification_is_refused(tmp_path):
    with pytest.raises(ModelError):
        sweep.limits(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(ModelError):
        sweep.limits(garbled)
    short = tmp_path / "short.toml"
    short.write_text('[[spec]]\nname = "rin"\nmin = 750\n')
    with pytest.raises(ModelError, match="cin"):
        sweep.limits(short)


# temperature span

def test_span_over_every_table_temperature():
    assert sweep.span((0, 27, 70), (40, 50, 60), 33.3) == (0, 70)
    assert sweep.span((0, 27, 70), (10, 20, 30), 33.3) is None


@pytest.mark.parametrize("order", [1, -1])
def test_span_crosses_in_log_bandwidth_in_either_direction(order):
    values = (20.0, 40.0, 80.0)[::order]
    found = sweep.span((0, 27, 70), values, 33.3)
    share = math.log(33.3 / 20.0) / math.log(2.0)
    if order > 0:
        assert found == (pytest.approx(27 * share), 70)
    else:
        assert found == (0, pytest.approx(27 + 43 * (1 - share)))


# the real model

@pytest.fixture(scope="module")
def context():
    return sweep.Context(sweep.Case())


def test_the_ceiling_falls_with_n_and_with_the_capacitor_multiple(context):
    by_stages = [sweep.ceiling(context, sweep.Config("nfet_01v8_lvt", n, 1.0, 1.0, 0.35, 5.0)) for n in (1, 2, 3)]
    by_multiple = [sweep.ceiling(context, sweep.Config("nfet_01v8_lvt", 2, m, m, 0.35, 5.0)) for m in (1.0, 2.0, 4.0)]
    assert by_stages[0] > by_stages[1] > by_stages[2]
    assert by_multiple[0] > by_multiple[1] > by_multiple[2]


def test_the_load_a_finger_scales_to_the_whole_device(context):
    sizes = model.Sizes(flavour="nfet_01v8_lvt", stages=2, width=30.0, fingers=6)
    scaled = context.load(sizes, "ss")
    point = model.Point(sizes, context.conditions("ss"))
    for vbulk in (0.05, 0.12):
        whole = model.Detector(point.at(vbulk=vbulk, tap=None), context.table("nfet_01v8_lvt")).pwell_current()
        assert scaled(vbulk) == pytest.approx(whole, rel=0.01)


def test_the_tabulated_ladder_agrees_with_the_solver():
    table, gates = tables.Table("nfet_01v8_lvt"), switch.Switch()
    point = model.Point(model.Sizes(), model.Conditions(corner="ss", vdd=0.36, gmin=ladder.BENCH_GMIN))
    load = ladder.pwell_load(point, table)
    solver = ladder.Solver(ladder.from_params(), table, gates, "ss", 27.0, 0.36, load)
    curves = ladder.Curves(solver)
    for code in (0, 1, 8, 15):
        exact, tabulated = solver.solve(code), curves.solve(code, load)
        assert tabulated.vbulk == pytest.approx(exact.vbulk, abs=2e-5)
        assert tabulated.supply == pytest.approx(exact.supply, rel=0.005)
        assert tabulated.thevenin == pytest.approx(exact.thevenin, rel=0.03, abs=1e6)


def test_the_sweep_s_bench_trims_the_drawn_block_as_the_ladder_model_does(context):
    sizes = model.Sizes.from_params()
    stack = ladder.from_params()
    base = model.Point(sizes=sizes)
    rows, code, _ = ladder.corner_table("ss", stack, base, tables.Table(sizes.flavour), switch.Switch())
    bench = sweep.Bench(context, sizes, sweep.LADDERS[0], "ss")
    assert bench.trim(33.3) == code
    assert bench.operating(code).vbulk == pytest.approx(rows[code][0].vbulk, abs=1e-4)
    assert bench.bandwidth(code) == pytest.approx(rows[code][1].lower_bandwidth, rel=0.005)


def test_a_chosen_point_writes_a_parameter_file_that_reads_back(tmp_path):
    sizes = model.Sizes(stages=1, width=18.0, fingers=6, cc=kit.mim(6.5, 6.5), ch=kit.mim(6.5, 6.5))
    found = sweep.Result("point", sizes, sweep.LADDERS[1], [], [], 3.5, 1.6e-3)
    found.corners = [sweep.Corner(name, 0, 0.0, {}, [], []) for name in sweep.CORNERS]
    path = tmp_path / "point.tcl"
    path.write_text(sweep.parameter_text(found, "a test", "0000000"))
    assert model.Sizes.from_params(path) == sizes
    assert ladder.from_params(path) == sweep.ladder_of(sweep.LADDERS[1])
    assert path.read_text().startswith("# generated by arledsizer.sweep")


@pytest.mark.parametrize("order", [1, -1])
def test_the_chosen_point_is_the_best_one_that_the_layout_draws(order):
    answer = sweep.Answer("nfet_01v8_lvt")
    answer.results = [result(3.0, name="undrawn"), result(2.0, name="drawn"), result(9.0, cin=2e-12)][::order]
    reasons = {"undrawn": "fingers of up1 = 5 must be even", "drawn": None}
    assert sweep.choose(answer, lambda found: reasons[found.label]).label == "drawn"
    assert [(found.label, reason) for found, reason in answer.undrawn] == [("undrawn", reasons["undrawn"])]


def test_no_drawn_point_leaves_none_chosen():
    answer = sweep.Answer("nfet_01v8_lvt")
    answer.results = [result(3.0, name="undrawn")]
    assert sweep.choose(answer, lambda found: "no room") is None
    assert answer.best.label == "undrawn"


def test_the_layout_script_draws_a_sweep_point_and_refuses_an_odd_finger_count(tmp_path):
    sizes = model.Sizes(stages=1, width=18.0, fingers=6, cc=kit.mim(6.025, 6.025), ch=kit.mim(2.935, 2.935))
    found = sweep.Result("point", sizes, sweep.LADDERS[0], [], [], 3.5, 1.6e-3)
    found.corners = [sweep.Corner(name, 0, 0.0, {}, [], []) for name in sweep.CORNERS]
    assert sweep.draw(found, tmp_path / "even") is None
    odd = replace(found, sizes=replace(sizes, width=15.0, fingers=5))
    assert "must be even" in sweep.draw(odd, tmp_path / "odd")


def test_the_command_refuses_nokit_with_status_2(tmp_path, capsys):
    from arledsizer import cli
    assert cli.main(["--flavour", "nokit", "--out", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err


def test_neighbours_move_each_capacitor_one_step_along_the_multiples():
    config = sweep.Config("nfet_01v8_lvt", 1, 2.0, 8.0, 0.35, 5.0)
    found = sweep.neighbours(config, (0.35, 0.5), multiples=(0.5, 1.0, 2.0, 4.0, 8.0))
    moved = {(item.cc, item.ch) for item in found if (item.length, item.finger, item.ladder) == (0.35, 5.0,
                                                                                                  config.ladder)}
    # Ch at the top step moves down only
    assert moved == {(1.0, 8.0), (4.0, 8.0), (2.0, 4.0)}
    assert sweep.Config("nfet_01v8_lvt", 1, 2.0, 8.0, 0.5, 5.0) in found
    assert config not in found


def test_neighbours_keep_a_multiple_off_the_list_where_it_is():
    config = sweep.Config("nfet_01v8_lvt", 1, 3.0, 2.0, 0.35, 5.0)
    found = sweep.neighbours(config, (0.35,), multiples=(1.0, 2.0, 4.0))
    assert {item.cc for item in found} == {3.0}
    assert {item.ch for item in found} == {1.0, 2.0, 4.0}
