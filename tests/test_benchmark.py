import importlib.util
import math

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("benchmark", ROOT / "sim" / "benchmark" / "benchmark.py")
benchmark = importlib.util.module_from_spec(spec)
spec.loader.exec_module(benchmark)


def test_ratio_and_largest_error():
    # ratio and picker, unequal values in both orders
    assert benchmark.ratio([6.0, 2.0], [0.1, 0.3]) == pytest.approx(20.0)
    assert benchmark.ratio([0.1, 0.3], [6.0, 2.0]) == pytest.approx(0.05)
    error, index = benchmark.largest_error([(1.05, 1.0), (0.8, 1.0), (2.2, 2.0)])
    assert (error, index) == (pytest.approx(-0.2), 1)
    error, index = benchmark.largest_error([(2.2, 2.0), (0.8, 1.0), (1.05, 1.0)])
    assert (error, index) == (pytest.approx(-0.2), 1)
    error, index = benchmark.largest_error([(1.0, 1.05), (1.0, 0.8), (2.0, 2.2)])
    assert (error, index) == (pytest.approx(0.25), 1)

    # garbled timings
    for slow, fast in (([1.0, math.nan], [0.1, 0.1]), ([1.0, -2.0], [0.1, 0.1]), ([1.0, "2.0"], [0.1, 0.1]),
                       ([1.0, 2.0], [0.1]), ([1.0], [0.0]), ([], [])):
        with pytest.raises(benchmark.TimingError):
            benchmark.ratio(slow, fast)
    with pytest.raises(benchmark.TimingError):
        benchmark.largest_error([(1.0, 0.0)])
