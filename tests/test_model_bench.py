import pytest

from bench import model
from bench.ngspice import BenchError


def test_missing_module_stops_the_bench():
    with pytest.raises(BenchError, match="not available"):
        model.provider("no_such_bench", "sources")


def test_missing_function_stops_the_bench():
    with pytest.raises(BenchError, match="bench.vco.no_such_entries"):
        model.provider("vco", "no_such_entries")


def test_present_function_is_returned():
    assert callable(model.provider("vco", "main"))
