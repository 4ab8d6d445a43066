import re

import pytest

from arledsizer import ladder, model
from arledsizer import params as parameters
from conftest import ROOT


@pytest.mark.xfail(strict=True, reason=(
    "the model's default sizes are still the first drawn block (N = 3, W = 90 um), which the model's tests "
    "against the probes and the knob table take; the re-sized block's sizes come from the parameter file"))
def test_model_defaults_are_the_parameter_file():
    assert model.Sizes.from_params(parameters.DRAWN) == model.Sizes()


def test_ladder_defaults_are_the_parameter_file():
    assert ladder.from_params(parameters.DRAWN) == ladder.Ladder()


@pytest.mark.parametrize("line", ["set w 60", "set fingers 12", "set cc_w 11", "set ch_l 8.995", "set stages 2"])
def test_a_changed_parameter_file_differs_from_the_defaults(params, line):
    assert model.Sizes.from_params(params(line)) != model.Sizes()


@pytest.mark.parametrize("line", ["set ladder_devices 32", "set ladder_w 100", "set ladder_fingers 20"])
def test_a_changed_ladder_differs_from_the_defaults(params, line):
    assert ladder.from_params(params(line)) != ladder.Ladder()


def test_readme_states_the_drawn_sizes():
    found = parameters.detector()
    stack = parameters.ladder()
    text = " ".join((ROOT / "README.md").read_text().split())
    expected = [f"N = {found['stages']:g} with {found['flavour']} at L = {found['l']:g} um",
                f"W = {found['w']:g} um in {found['fingers']:g} fingers of {found['w'] / found['fingers']:g} um",
                f"Cc of {found['cc_w']:g} um x {found['cc_l']:g} um and Ch of {found['ch_w']:g} um x {found['ch_l']:g} um",
                f"{stack['ladder_devices']} nfet_01v8_lvt devices of W = {stack['ladder_w']:g} um in "
                f"{stack['ladder_fingers']} fingers at L = {stack['ladder_l']:g} um"]
    for words in expected:
        assert re.search(re.escape(words), text), words
