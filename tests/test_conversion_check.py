import importlib.util
import math
import os

import pytest

from conftest import ROOT, CASES

SCRIPT = ROOT / "sim" / "conversion" / "check.py"


def load():
    spec = importlib.util.spec_from_file_location("conversion_check", SCRIPT)
    found = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(found)
    return found


check = load()


def case_log(name):
    path = CASES / f"conversion_check_{name}.txt"
    return path.read_text(), path


def settled():
    return check.read_run(*case_log("settled"))


# reading a log

def test_a_settled_log_gives_every_figure():
    found = settled()
    for name in check.FIGURES:
        assert math.isfinite(found[name]), name
    assert found["code"] == 9
    assert found["outp_gain"] == pytest.approx(7.806, rel=1e-3)
    assert found["gain_ratio"] == pytest.approx(1.788, rel=1e-3)
    assert sorted(found["outputs"]) == sorted(check.OUTPUTS)
    assert found["outputs"]["n"] == pytest.approx((8.11143e9, -0.000192361, -0.000192606))


def test_an_output_line_may_give_the_capacitance():
    text, path = case_log("settled")
    with_cout = text.replace("Ohm, change", "Ohm, cout 5.1E-13 F, change")
    assert with_cout != text
    assert check.read_run(with_cout, path)["outputs"] == settled()["outputs"]


def test_a_missing_figure_is_refused():
    with pytest.raises(check.Refused, match="no ked_per_v"):
        check.read_run(*case_log("missing"))


def test_a_garbled_figure_is_refused():
    with pytest.raises(check.Refused, match="outn_gain"):
        check.read_run(*case_log("garbled"))


def test_a_garbled_output_line_is_refused():
    with pytest.raises(check.Refused, match="garbled line 'outd:"):
        check.read_run(*case_log("garbled_output"))


def test_a_missing_output_line_is_refused():
    text, path = case_log("settled")
    lines = [line for line in text.splitlines() if not line.startswith("outu:")]
    with pytest.raises(check.Refused, match="no line for outu"):
        check.read_run("\n".join(lines), path)


def test_a_figure_printed_twice_is_refused():
    text, path = case_log("settled")
    with pytest.raises(check.Refused, match="twice|2 times"):
        check.read_run(text + "\ngain_ratio = 1.9\n", path)


def test_a_drifting_run_is_refused_with_the_bench_line():
    with pytest.raises(check.Refused, match="still drifts"):
        check.read_run(*case_log("unsettled"))


def test_an_ngspice_error_is_refused():
    text, path = case_log("settled")
    with pytest.raises(check.Refused, match="Timestep too small"):
        check.read_run(text + "\nError: Timestep too small\n", path)


def test_a_stretch_log_gives_each_window():
    text, path = case_log("stretch")
    times = check.stretch_times()
    found = check.read_run(text, path, times)["stretch"]
    assert sorted(found) == sorted(check.OUTPUTS)
    assert all(len(values) == len(times) for values in found.values())
    assert found["p"][-1] == pytest.approx(1.5e-5, rel=1e-6)


def test_a_stretch_log_without_a_window_is_refused():
    text, path = case_log("stretch")
    lines = [line for line in text.splitlines() if not line.startswith("stretch outd to 9.17431193e-05")]
    with pytest.raises(check.Refused, match="no change of outd at 91.743 us"):
        check.read_run("\n".join(lines), path, check.stretch_times())


# comparisons

@pytest.mark.parametrize("check_number, limit", [(1, 0.03), (2, 0.02), (3, 0.003), (4, 0.02), (5, 0.02)])
@pytest.mark.parametrize("sign", [1, -1])
def test_each_relative_tolerance_just_inside_and_just_past(check_number, limit, sign):
    assert check.LIMITS[check_number] == limit
    inside = check.Row(check_number, "tt", "figure", 10 * (1 + sign * 0.99 * limit), 10.0, check.LIMITS[check_number])
    past = check.Row(check_number, "tt", "figure", 10 * (1 + sign * 1.01 * limit), 10.0, check.LIMITS[check_number])
    assert inside.verdict == "held"
    assert past.verdict == "miss"


def model_rows(corner, upper, lower, ked, ratio):
    bench = {"outp_gain": 10.0, "outn_gain": 10.0, "ked_per_v": 20.0, "gain_ratio": 1.9}
    rows = check.model_rows(corner, bench, {"upper": upper, "lower": lower, "ked": ked, "ratio": ratio})
    return {row.figure.split(",")[0]: row for row in rows}


def test_the_model_tolerances_just_inside_and_just_past():
    inside = model_rows("tt", 10.199, 9.801, 20 * 1.249, 1.9 + 0.0199)
    past = model_rows("tt", 10.201, 9.799, 20 * 1.251, 1.9 - 0.0201)
    for name in ("upper branch", "lower branch", "k_ED", "gain ratio"):
        assert inside[name].verdict == "held", name
        assert past[name].verdict == "miss", name


def test_the_gain_ratio_is_compared_in_absolute_terms():
    row = model_rows("tt", 10, 10, 20, 1.915)["gain ratio"]
    assert row.difference == pytest.approx(0.015)
    assert row.cells()[5] == "0.0150" and row.cells()[6] == "0.02"


def test_k_ed_is_judged_at_tt_alone():
    rows = model_rows("ss", 10, 10, 40, 1.9)
    assert rows["k_ED"].verdict == "not judged"
    assert rows["k_ED"].cells()[6] == "none"
    assert model_rows("tt", 10, 10, 40, 1.9)["k_ED"].verdict == "miss"


def test_a_missing_or_zero_reference_misses():
    assert check.Row(1, "tt", "figure", 1.0, 0.0, 0.03).verdict == "miss"
    assert check.Row(1, "tt", "figure", math.nan, 1.0, 0.03).verdict == "miss"


def test_the_worst_pair_in_either_order():
    pairs = [(1.0, 1.0), (1.05, 1.0), (0.99, 1.0)]
    assert check.worst(pairs) == (1, pytest.approx(0.05))
    assert check.worst(pairs[::-1]) == (1, pytest.approx(0.05))
    assert check.worst([(1.05, 1.0), (1.0, 1.0)])[0] == 0
    assert check.worst([(1.0, 1.0), (1.05, 1.0)])[0] == 1


def outputs(changes):
    return {"outputs": {out: (5e9, change, change) for out, change in zip(check.OUTPUTS, changes)}}


def test_the_time_step_picks_the_worst_output_in_either_order():
    coarse = outputs((1e-4, -1e-4, 1e-4, -1e-4))
    row = check.step_rows("tt", coarse, outputs((1.01e-4, -1.03e-4, 1e-4, -1e-4)))[0]
    assert row.figure.startswith("outn") and row.verdict == "miss"
    row = check.step_rows("tt", coarse, outputs((1e-4, -1e-4, 1.01e-4, -1.03e-4)))[0]
    assert row.figure.startswith("outd") and row.verdict == "miss"
    row = check.step_rows("tt", coarse, outputs((1.019e-4, -1e-4, 1e-4, -0.99e-4)))[0]
    assert row.figure.startswith("outp") and row.verdict == "held"


def test_the_stretch_picks_the_worst_time_in_either_order():
    times = (1e-5, 2e-5)
    scaled = {out: [1e-5, 2e-5] for out in check.OUTPUTS}
    carrier = {out: [1.05e-5, 2e-5] for out in check.OUTPUTS}
    rows = check.stretch_rows("tt", scaled, carrier, times)
    assert all("at 10.0 us" in row.figure and row.verdict == "miss" for row in rows)
    carrier = {out: [1e-5, 2.039e-5] for out in check.OUTPUTS}
    rows = check.stretch_rows("tt", scaled, carrier, times)
    assert all("at 20.0 us" in row.figure and row.verdict == "held" for row in rows)
    rows = check.stretch_rows("tt", {out: values[::-1] for out, values in scaled.items()},
                              {out: values[::-1] for out, values in carrier.items()}, times[::-1])
    assert all("at 20.0 us" in row.figure for row in rows)


def test_the_stretch_takes_a_difference_as_a_share_of_the_largest_change():
    times = (1e-5, 2e-5, 3e-5)
    scaled = {out: [-1e-5, 1e-7, 5e-6] for out in check.OUTPUTS}
    inside = {out: [-1e-5, 1e-7 + 1.99e-7, 5e-6] for out in check.OUTPUTS}
    past = {out: [-1e-5, 1e-7, 5e-6 - 2.01e-7] for out in check.OUTPUTS}
    for row in check.stretch_rows("tt", scaled, inside, times):
        assert "at 20.0 us" in row.figure and row.verdict == "held"
        assert row.difference == pytest.approx(0.0199)
    for row in check.stretch_rows("tt", scaled, past, times):
        assert "at 30.0 us" in row.figure and row.verdict == "miss"


# the variants

def deck():
    return (CASES / "conversion_check_deck.sp").read_text()


def test_a_variant_replaces_its_params_and_saves_the_outputs():
    case = check.Case("tt_full", "tt", {"norton": 0, "settle": 0.03})
    text = check.variant(deck(), case)
    assert ".param norton=0\n" in text and ".param settle=0.03\n" in text
    assert ".param points=10\n" in text and ".param reduction=1000\n" in text and ".param drive_scale=1\n" in text


def test_a_variant_sets_every_setting_whatever_the_decks_own():
    own = deck().replace(".param points=20\n", ".param points=30\n").replace(".param settle=3m\n", ".param settle=5m\n")
    text = check.variant(own, check.Case("tt_nominal", "tt"))
    for line in (".param points=10\n", ".param settle=0.004\n", ".param reduction=1000\n", ".param norton=1\n",
                 ".param drive_scale=1\n", ".param reltol_at_zero=0.0001\n"):
        assert text.count(line) == 1, line
    assert text.count(check.SAVED + check.TRANSIENT) == 1
    assert "quit 0" not in text


def test_a_stretch_variant_prints_its_windows_and_ends():
    times = check.stretch_times()
    case = check.Case("tt_stretch_carrier", "tt", {"settle": check.STRETCH, "reduction": 1}, times)
    text = check.variant(deck(), case)
    assert ".param reduction=1\n" in text
    assert text.count('echo "stretch out') == len(times) * len(check.OUTPUTS)
    assert "from=0 to=9.17431193e-06" in text
    assert text.index("quit 0") > text.index(check.TRANSIENT)


def test_a_param_that_the_deck_lacks_is_refused():
    with pytest.raises(check.Refused, match="norton appears 0 times"):
        check.variant(deck().replace(".param norton=1\n", ""), check.Case("tt_nominal", "tt"))
    with pytest.raises(check.Refused, match="appears 2 times"):
        check.variant(deck() + ".param points=40\n", check.Case("tt_fine", "tt", {"points": 40}))


def test_a_case_costs_its_time_points():
    assert check.Case("tt_nominal", "tt").points == pytest.approx(4360)
    assert check.Case("ss_nominal", "ss", {"settle": 8e-3}).points == pytest.approx(8720)
    carrier = check.Case("tt_stretch_carrier", "tt", {"settle": 1e-4, "reduction": 1})
    assert carrier.points == pytest.approx(109000)
    assert carrier.timeout > carrier.estimate


def test_every_check_has_its_runs():
    corners, others = check.cases(set(range(1, 7)))
    assert corners == list(check.CORNERS)
    names = {case.name for case in others}
    for corner in check.CORNERS:
        assert {f"{corner}_double", f"{corner}_fine", f"{corner}_full"} <= names
    assert {"tt_tight", "tt_reduced100", "tt_stretch_reduced", "tt_stretch_carrier"} <= names
    assert len(names) == len(others) == 13
    assert check.cases({5}) == ([], [case for case in others if case.stretch is not None])
    assert check.cases({4})[0] == ["tt"]


def test_a_follower_takes_its_nominal_runs_settle():
    case = check.Case("ss_fine", "ss", {"points": 20}, follows=True)
    assert case.settled_at(4e-3) == case
    longer = case.settled_at(8e-3)
    assert longer.changes == {"points": 20, "settle": 8e-3} and longer.points == pytest.approx(17440)
    assert longer.settled_at(4e-3) == case and longer.follows


def unsettled_until(settle):
    def run(case, folders):
        if case.value("settle") < settle:
            problem = check.Unsettled(f"{case.name}: still drifts")
            problem.seconds = 10.0
            raise problem
        return {**settled(), "seconds": 20.0, "case": case}
    return run


def test_the_nominal_run_takes_the_first_settle_that_settles(monkeypatch):
    monkeypatch.setattr(check, "run_case", unsettled_until(8e-3))
    found = check.run_nominal("ss", {}, lambda line: None)
    assert found["settle"] == 8e-3 and found["seconds"] == 30.0
    assert [case.name for case, _ in found["attempts"]] == ["ss_nominal", "ss_nominal_8ms"]
    assert found["attempts"][0][1]["unsettled"]


def test_a_nominal_run_that_never_settles_fails(monkeypatch):
    monkeypatch.setattr(check, "run_case", unsettled_until(1.0))
    with pytest.raises(check.Refused, match="still drifts at 16 ms"):
        check.run_nominal("tt", {}, lambda line: None)


def test_a_failed_run_leaves_its_checks_without_a_verdict(monkeypatch):
    made = []

    def run(case, folders):
        made.append(case.name)
        if case.corner == "ff" and case.name != "ff_nominal":
            raise check.Refused(f"{case.name}: ngspice exit status 1")
        return {**settled(), "seconds": 1.0, "case": case}

    monkeypatch.setattr(check, "run_case", run)
    corners, others = check.cases({1, 2})
    results, runs, failures = check.run_all(corners, others, {}, 2, lambda line: None)
    assert len(made) == 9 and len(runs) == 9
    assert sorted(failures) == ["ff_double: ngspice exit status 1", "ff_fine: ngspice exit status 1"]
    rows = check.rows_for({1, 2}, results, {})
    assert [row.verdict for row in rows if row.corner == "ff"] == ["run failed", "run failed"]
    assert all(row.cells()[3:6] == ("", "", "") for row in rows if row.corner == "ff")


def test_a_failed_nominal_run_leaves_its_followers_unmade(monkeypatch):
    def run(case, folders):
        if case.name == "ss_nominal":
            raise check.Refused("ss_nominal: ngspice exit status 1")
        return {**settled(), "seconds": 1.0, "case": case}

    monkeypatch.setattr(check, "run_case", run)
    results, runs, failures = check.run_all(*check.cases({1}), {}, 2, lambda line: None)
    assert failures == ["ss_nominal: ngspice exit status 1", "ss_double: not made"]
    rows = check.rows_for({1}, results, {})
    assert [row.verdict for row in rows if row.corner == "ss"] == ["run failed"]


def test_every_run_is_made_once(monkeypatch):
    made = []

    def run(case, folders):
        made.append(case)
        if case.name.startswith(("ss_nominal", "tt_reduced100")) and case.value("settle") < 8e-3:
            problem = check.Unsettled("still drifts")
            problem.seconds = 1.0
            raise problem
        return {"seconds": 1.0, "case": case}

    monkeypatch.setattr(check, "run_case", run)
    corners, others = check.cases(set(range(1, 7)))
    results, runs, failures = check.run_all(corners, others, {}, 4, lambda line: None)
    assert not failures
    names = [case.name for case in made]
    assert len(names) == len(set(names)) == 3 + 1 + 13 + 1
    assert {"ss_nominal_8ms", "tt_reduced100_8ms"} <= set(names)
    assert all(case.value("settle") == 8e-3 for case in made if case.follows and case.corner == "ss")
    assert all(case.value("settle") == 4e-3 for case in made if case.corner == "tt" and case.name.endswith(
        ("double", "fine")))
    assert len(runs) == len(made)
    assert results["ss_nominal"]["settle"] == 8e-3 and results["tt_reduced100"]["settle"] == 8e-3
    assert results["tt_double"]["settle"] == 4e-3


def test_the_page_holds_every_table(tmp_path, monkeypatch):
    figures = settled()
    stretch = check.read_run(*case_log("stretch"), check.stretch_times())
    corners, others = check.cases(set(range(1, 7)))
    results, runs = {}, []
    for corner in corners:
        case = check.Case(f"{corner}_nominal", corner)
        results[case.name] = {**figures, "seconds": 60.0, "case": case, "settle": 3e-3}
        runs.append((case, results[case.name]))
    for case in others:
        results[case.name] = {**(stretch if case.stretch else figures), "seconds": 100.0, "case": case}
        runs.append((case, results[case.name]))
    predicted = {corner: {"upper": 7.5, "lower": 9.3, "ked": 16.8, "ratio": 1.81, "peak": 4.56e-3}
                 for corner in check.CORNERS}
    rows = check.rows_for(set(range(1, 7)), results, predicted)
    assert [row.check for row in rows].count(6) == 12
    folders = {corner: {"settled": corner != "ss", "seconds": 70.0} for corner in check.CORNERS}
    page = tmp_path / "page.rst"
    check.write_page(page, "make -C sim/conversion check", runs, results, rows, predicted, folders, 1500.0, 4)
    text = page.read_text()
    first = text.splitlines()[0]
    assert first.startswith(".. generated by sim/conversion/check.py: make -C sim/conversion check at commit ")
    assert "The full millisecond at 109 MHz was not run." in text
    assert "did not settle at ss" in text
    for row in rows:
        assert row.figure in text


def test_a_run_past_its_time_out_is_stopped_and_refused(tmp_path):
    with pytest.raises(check.Refused, match="ran past its time-out of 1 s"):
        check.execute(["sleep", "30"], tmp_path, tmp_path / "run.log", 1.0)
    assert not check.groups


def test_a_run_gives_its_exit_status_and_cpu(tmp_path):
    status, seconds = check.execute(["sh", "-c", "echo done; exit 3"], tmp_path, tmp_path / "run.log", 10.0)
    assert status == 3 and 0 <= seconds < 5
    assert (tmp_path / "run.log").read_text() == "done\n"
    assert os.listdir(tmp_path) == ["run.log"]
