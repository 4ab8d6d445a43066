import pytest

from arledsizer.well import spreading


def test_long_strip_matches_the_hand_calculation():
    # both long edges held, uniform injection: rsq * height / (12 * width)
    assert spreading(400, 1, (0, 0, 400, 1), 1000) == pytest.approx(1000 / (12 * 400), rel=0.01)


def test_square_matches_the_known_factor():
    assert spreading(1, 1, (0, 0, 1, 1), 1) == pytest.approx(0.0351, rel=0.01)


def test_wider_sheet_in_either_direction_lowers_nothing():
    small = spreading(8, 6, (0.5, 0.5, 7.5, 5.5), 4400)
    assert spreading(9, 6, (1, 0.5, 8, 5.5), 4400) > small
    assert spreading(8, 7, (0.5, 1, 7.5, 6), 4400) > small


def test_source_near_an_edge_reads_less_than_centred():
    centred = spreading(8, 6, (3, 2, 5, 4), 4400)
    assert spreading(8, 6, (0, 2, 2, 4), 4400) < centred
    assert spreading(8, 6, (6, 2, 8, 4), 4400) == pytest.approx(spreading(8, 6, (0, 2, 2, 4), 4400), rel=1e-9)


@pytest.mark.parametrize("sizes", [
    (8, 6, (0, 0, 9, 5), 4400),
    (8, 6, (0, 2, 7, 2), 4400),
    (8, 6, (-0.1, 0, 7, 5), 4400),
    (8, 6, (0, 0, 7, 5), -1),
    (0, 6, (0, 0, 7, 5), 4400),
])
def test_impossible_geometry_is_refused(sizes):
    with pytest.raises(ValueError):
        spreading(*sizes)
