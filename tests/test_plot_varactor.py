from pathlib import Path

import numpy as np
import pytest

from bench import plot_varactor, vco
from bench.ngspice import BenchError

CASES = Path(__file__).parent / "cases"


def test_linear_case_gives_its_slopes():
    # the split falls 2 fF/V and the single flavour 4 fF/V
    curves = plot_varactor.read(CASES / "varactor_linear.csv")
    volts, split, rvt = curves["cav"]
    middle, change = plot_varactor.slopes(volts, split)
    assert middle == pytest.approx([0.125, 0.175, 0.225, 0.275])
    assert change == pytest.approx(np.full(4, -2e-15))
    assert plot_varactor.slopes(volts, rvt)[1] == pytest.approx(np.full(4, -4e-15))
    assert len(curves["cv"][0]) == 3


def test_rising_capacitance_keeps_its_sign():
    assert plot_varactor.slopes([0.1, 0.2], [1e-15, 3e-15])[1] == pytest.approx([2e-14])


def test_bench_table_reads_back(tmp_path):
    split = 5e-15 - 2e-15 * vco.TUNE_POINTS
    reference = 5e-15 - 4e-15 * vco.TUNE_POINTS
    node = np.linspace(0.01, 0.69, 35)
    cv = {"split": (node, np.full(35, 4e-15)), "rvt": (node, np.full(35, 3e-15))}
    vco.write_capacitances(tmp_path / "varactor.csv", split, reference, cv)
    volts, split_read, rvt_read = plot_varactor.read(tmp_path / "varactor.csv")["cav"]
    assert volts == pytest.approx(vco.TUNE_POINTS)
    assert split_read == pytest.approx(split, rel=1e-5)
    assert rvt_read == pytest.approx(reference, rel=1e-5)


def test_garbled_case_fails():
    with pytest.raises(BenchError):
        plot_varactor.read(CASES / "varactor_garbled.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        plot_varactor.read(tmp_path / "varactor.csv")


@pytest.mark.parametrize("text", [
    "kind,volts,split_f,rvt_f\ncav,0.1,1e-15,1e-15\ncav,0.2,1e-15,1e-15\ncav,0.3,1e-15,1e-15\n",
    "kind,volts,split_f,rvt_f\ncav,0.1,1e-15,1e-15\ncav,0.3,1e-15,1e-15\ncav,0.2,1e-15,1e-15\n"
    "cv,0.1,1e-15,1e-15\ncv,0.2,1e-15,1e-15\ncv,0.3,1e-15,1e-15\n",
    "kind,volts,split_f,rvt_f\ncav,0.1,1e-15,nan\ncav,0.2,1e-15,1e-15\ncav,0.3,1e-15,1e-15\n"
    "cv,0.1,1e-15,1e-15\ncv,0.2,1e-15,1e-15\ncv,0.3,1e-15,1e-15\n",
    "kind,volts,split_f,rvt_f\ncap,0.1,1e-15,1e-15\n",
    "kind,volts,split\ncav,0.1,1e-15\n",
])
def test_short_unsorted_or_unknown_tables_fail(tmp_path, text):
    path = tmp_path / "varactor.csv"
    path.write_text(text)
    with pytest.raises(BenchError):
        plot_varactor.read(path)


def test_unsorted_voltages_fail_in_slopes():
    with pytest.raises(BenchError):
        plot_varactor.slopes([0.2, 0.1, 0.3], [1, 2, 3])
