import pytest

from arledsizer import kit
from conftest import CASES


@pytest.fixture
def models(monkeypatch):
    monkeypatch.setattr(kit, "models", lambda: CASES / "kit_models.spice")
    monkeypatch.setattr(kit, "_blocks", {})


def test_bins_are_read(models):
    assert kit.bins("nfet_01v8_lvt") == [pytest.approx((0.15, 0.18, 0.42, 1.0)), pytest.approx((0.18, 0.25, 1.0, 3.0))]
    assert kit.body_network("nfet_01v8_lvt")["gbmin"] == pytest.approx(1e-12)


def test_a_bin_without_a_bound_is_refused(models):
    with pytest.raises(kit.KitError, match="has no wmax"):
        kit.bins("nfet_01v8")


def test_a_flavour_without_a_model_is_refused(models):
    with pytest.raises(kit.KitError, match="nfet_03v3_nvt' has no model"):
        kit.bins("nfet_03v3_nvt")


def test_a_missing_model_file_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "models", lambda: tmp_path / "models_fet.spice")
    monkeypatch.setattr(kit, "_blocks", {})
    with pytest.raises(kit.KitError, match="not found"):
        kit.bins("nfet_01v8_lvt")


def test_unknown_flavour_is_refused():
    with pytest.raises(kit.KitError, match="'nokit'"):
        kit.bins("nokit")


@pytest.mark.parametrize("length, finger, inside", [(0.15, 0.42, True), (0.15, 0.41, False), (0.25, 3.0, True),
                                                    (0.25, 3.01, False), (0.26, 1.0, False), (0.149, 0.5, False)])
def test_bin_edges(models, length, finger, inside):
    assert kit.in_bins("nfet_01v8_lvt", length, finger) is inside


def test_drawn_strips_by_hand():
    # 12 fingers of 5 um: 6 drain strips and 7 source strips of 5 x 0.29 um
    assert kit.junctions(60, 12) == pytest.approx((8.7, 10.15, 63.48, 74.06))
    assert kit.junctions(5, 1) == pytest.approx((1.45, 1.45, 10.58, 10.58))


def test_mim_by_hand():
    # 2 fF/um^2 on 11.15 um square
    assert kit.mim(11, 11) == pytest.approx(248.645e-15)
    assert kit.mim_side(kit.mim(11, 11)) == pytest.approx(11.0)
