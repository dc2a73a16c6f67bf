from pathlib import Path

import numpy as np
import pytest

from coptiq import vdl
from coptiq.measure import MeasurementError
from coptiq.readers import read_figures

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
RISE = 40e-12
TIME = np.arange(8.4e-9, 15.5e-9, 1e-12)

# A line with a 10 ps step, stage 20 moved 4 ps up and stage 21 moved 2 ps up:
# the steps into stages 20, 21 and 22 are 14, 8 and 8 ps, so the DNL spans +0.4 to -0.2 LSB.
REFERENCE = 8.7153e-9
DIFFERENCE = 640.25e-12
FIRST = 4.6e-12
STEP = 10e-12
BUMPS = {20: 4e-12, 21: 2e-12}
DECISION = 13.6137e-9


def ramp(centre, falling=False):
    """Straight edge through vdd/2 at centre, so linear interpolation finds it exactly."""
    rising = VDD * np.clip((TIME - centre) / RISE + 0.5, 0.0, 1.0)
    return VDD - rising if falling else rising


def line(first=FIRST, step=STEP, bumps=BUMPS):
    return {stage: first + step * (stage - 1) + bumps.get(stage, 0.0) for stage in range(1, vdl.STAGES + 1)}


def edges(levels=None, decision=DECISION):
    """Columns as the bench writes them, with the given threshold of every stage."""
    levels = line() if levels is None else levels
    columns = {
        "time": TIME,
        "v(edge_ref)": ramp(REFERENCE),
        "v(edge_conv)": ramp(REFERENCE + DIFFERENCE),
    }
    for stage, level in levels.items():
        slow = 8.9e-9 + 65.3e-12 * (stage - 1) + 0.41e-12
        columns[f"v(xvdl.slow{stage})"] = ramp(slow)
        columns[f"v(xvdl.xstage{stage}.slow_mid)"] = ramp(slow, falling=True)
        columns[f"v(xvdl.xstage{stage}.clk)"] = ramp(slow + DIFFERENCE - level)
    columns["v(xvdl.xstage64.outp)"] = ramp(decision, falling=True) if decision else np.full(TIME.size, VDD)
    columns["v(xvdl.xstage64.outm)"] = np.full(TIME.size, VDD)
    return columns


# FIGURES

def test_figures_of_a_known_line():
    results, levels, steps = vdl.figures(edges(), VDD)
    assert results["delta_ps"] == pytest.approx(10.0, abs=1e-6)
    assert results["dnl_max_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert results["dnl_min_lsb"] == pytest.approx(-0.2, abs=1e-6)
    assert results["last_decision_ns"] == pytest.approx(5.6137, abs=1e-6)
    assert results["input_dt_ps"] == pytest.approx(640.25, abs=1e-6)
    assert results["first_threshold_ps"] == pytest.approx(4.6, abs=1e-6)
    assert levels[19] * 1e12 == pytest.approx(4.6 + 190 + 4, abs=1e-6)
    assert steps[18:21] == pytest.approx([1.4, 0.8, 0.8], abs=1e-6)


def test_step_follows_the_line():
    results, _, _ = vdl.figures(edges(line(step=7.5e-12, bumps={})), VDD)
    assert results["delta_ps"] == pytest.approx(7.5, abs=1e-6)
    assert results["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert results["dnl_min_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_a_line_that_runs_backwards_fails():
    with pytest.raises(MeasurementError, match="do not increase"):
        vdl.figures(edges(line(first=640e-12, step=-STEP, bumps={})), VDD)


def test_a_missing_stage_fails():
    columns = edges()
    del columns["v(xvdl.xstage37.clk)"]
    with pytest.raises(MeasurementError, match="xstage37.clk"):
        vdl.figures(columns, VDD)


def test_a_clock_that_never_rises_fails():
    columns = edges()
    columns["v(xvdl.xstage12.clk)"] = np.zeros(TIME.size)
    with pytest.raises(MeasurementError, match="stage 12"):
        vdl.figures(columns, VDD)


def test_an_undecided_last_stage_fails():
    with pytest.raises(MeasurementError, match="not decided"):
        vdl.figures(edges(decision=None), VDD)


# FILES

def write_edges(folder, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / vdl.EDGES_FILE, table, fmt="%.12e", header=" ".join(names), comments="")


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_edges(tmp_path, edges())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert vdl.main() == 0
    figures = read_figures(capsys.readouterr().out)
    assert set(figures) == {"dnl_max_lsb", "dnl_min_lsb", "last_decision_ns", "delta_ps", "input_dt_ps", "first_threshold_ps"}
    assert figures["delta_ps"] == pytest.approx(10.0, abs=1e-3)
    rows = (tmp_path / vdl.THRESHOLDS_FILE).read_text().splitlines()
    assert len(rows) == vdl.STAGES + 1
    assert rows[20].split() == ["20", "198.6000", "1.4000"]


def test_main_fails_without_the_waveform_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert vdl.main() == 1
    assert capsys.readouterr().out == ""


def test_main_fails_without_the_supply(tmp_path, monkeypatch):
    write_edges(tmp_path, edges())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert vdl.main() == 1


@pytest.mark.parametrize("case", ["garbled.wrdata", "ragged.wrdata", "ramp_plain.wrdata"])
def test_unreadable_files_fail(case):
    with pytest.raises(MeasurementError):
        vdl.read_edges(CASES / case)


def test_a_file_with_the_input_edges_alone_fails():
    columns = vdl.read_edges(CASES / "vdl_edges_inputs_only.wrdata")
    with pytest.raises(MeasurementError, match="xvdl.slow1"):
        vdl.figures(columns, VDD)
