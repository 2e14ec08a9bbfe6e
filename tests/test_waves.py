import numpy as np
import pytest

from bench import waves
from bench.ngspice import BenchError, values, check

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def square(freq, high, stop=20e-9, step=1e-12):
    time = np.arange(0, stop, step)
    return time, np.where((time * freq) % 1 < high, 0.7, 0.0)


def test_frequency_of_a_known_square():
    time, value = square(6.0e9, 0.5)
    assert waves.frequency(time, value, 0.35) == pytest.approx(6.0e9, rel=1e-3)


def test_duty_tells_high_from_low():
    time, value = square(5.0e9, 0.3)
    assert waves.duty(time, value, 0.35) == pytest.approx(0.3, abs=0.01)
    assert waves.duty(time, 0.7 - value, 0.35) == pytest.approx(0.7, abs=0.01)


def test_crossing_edges_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert waves.crossings(time, value, 0.25) == pytest.approx([0.25])
    assert waves.crossings(time, value, 0.25, "fall") == pytest.approx([2.75])


def test_no_oscillation_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(BenchError):
        waves.frequency(time, np.zeros_like(time), 0.35)


def test_wrdata_file_is_read():
    data = waves.read(CASES / "wrdata_two_columns.txt")
    assert list(data) == ["time", "v(out)"]
    assert data["v(out)"][2] == pytest.approx(0.7)


def test_garbled_wrdata_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(out)\n0 0\n1e-12 x\n2e-12 0.7\n")
    with pytest.raises(BenchError):
        waves.read(bad)
    with pytest.raises(BenchError):
        waves.read(tmp_path / "missing.txt")


def test_log_values_and_errors():
    assert values("f_osc = 6.1e9\nother text\nkvco=4.2e+08 at=1") == {"f_osc": 6.1e9, "kvco": 4.2e8}
    with pytest.raises(BenchError):
        check("Error: no such vector v(x)\nanktune_deck_complete\n", "t")
    with pytest.raises(BenchError):
        check("f = 1\n", "t")
    check("f = 1\nanktune_deck_complete\n", "t")
