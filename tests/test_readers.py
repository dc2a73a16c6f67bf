from pathlib import Path

import numpy as np
import pytest

from coptiq.measure import MeasurementError
from coptiq.readers import netlist_lines, read_figures, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


# FIGURES
def test_read_figures_of_a_smoke_run():
    figures = read_figures(CASES / "cosim_smoke_tt.txt")
    assert figures["smoke_mismatches"] == 0.0
    assert figures["code_13"] == 50.0
    assert figures["code_8"] == 63.0
    assert len([name for name in figures if name.startswith("code_")]) == 15
    assert "stack" not in figures


def test_read_figures_drops_a_failed_measure():
    figures = read_figures(CASES / "failed_measure.txt")
    assert figures == {"linearity_ps": 2.15}


def test_read_figures_takes_the_last_value():
    assert read_figures("delay_ps = 12.5\ndelay_ps = 13.5\n") == {"delay_ps": 13.5}


@pytest.mark.parametrize("bad", [None, "", "   \n", "no figures here\n", 42])
def test_read_figures_rejects(bad):
    with pytest.raises(MeasurementError):
        read_figures(bad)


# WRDATA
def test_read_wrdata_with_names():
    names, table = read_wrdata(CASES / "ramp_names.wrdata")
    assert names == ["time", "v(vin)", "v(code0)"]
    assert table.shape == (4, 3)
    np.testing.assert_allclose(table[:, 0], [0.0, 8e-9, 16e-9, 24e-9])
    np.testing.assert_allclose(table[3], [24e-9, 0.41875, 1.2])


def test_read_wrdata_without_names():
    names, table = read_wrdata(CASES / "ramp_plain.wrdata")
    assert names is None
    assert table.shape == (3, 4)
    np.testing.assert_allclose(table[:, 3], [0.0, 1.2, 0.0])


@pytest.mark.parametrize("case", ["ragged.wrdata", "garbled.wrdata"])
def test_read_wrdata_rejects_broken_files(case):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / case)


@pytest.mark.parametrize("bad", [None, "", " time v(a)\n", " 0 nan\n 1 2\n"])
def test_read_wrdata_rejects(bad):
    with pytest.raises(MeasurementError):
        read_wrdata(bad)


# NETLIST LINES
NETLIST = """* SWITCH
xswitch out in tail vss sg13_lv_nmos w=1.7u $ small drop
+ l=0.13u ng=2 $ two fingers

cload out 0 2f
"""


def test_netlist_lines_join_continuations_and_cut_comments():
    assert netlist_lines(NETLIST) == ["xswitch out in tail vss sg13_lv_nmos w=1.7u l=0.13u ng=2", "cload out 0 2f"]


def test_netlist_lines_keep_comment_lines_when_asked():
    assert netlist_lines(NETLIST, comments=True)[0] == "* SWITCH"


def test_netlist_lines_fail_on_a_leading_continuation():
    with pytest.raises(MeasurementError, match="continuation"):
        netlist_lines("+ l=0.13u\n")
