import pytest

from coptiq import stage
from coptiq.measure import MeasurementError

# The taps lag the inputs by the chains' own 17 ps, and the arbiter flips 1.3 ps into the slow lead.
CHAIN = 17e-12
FLIP = 1.3e-12


def arbiter(flip=FLIP, calls=None, undecided=None):
    def decide(difference):
        if calls is not None:
            calls.append(difference)
        tap = difference - CHAIN
        if undecided is not None and abs(tap - undecided) < 0.2e-12:
            return stage.UNDECIDED, tap
        return int(tap > flip), tap
    return decide


def test_the_flip_point_is_found_in_tap_difference():
    found, width = stage.flip_point(arbiter(), CHAIN - 8e-12, CHAIN + 8e-12)
    assert found == pytest.approx(FLIP, abs=0.05e-12)
    assert 0 < width <= 16e-12 / 2 ** stage.STEPS


def test_the_search_runs_a_fixed_number_of_steps():
    calls = []
    stage.flip_point(arbiter(calls=calls), CHAIN - 8e-12, CHAIN + 8e-12, steps=5, tolerance=1e-12)
    assert len(calls) == 2 + 5


@pytest.mark.parametrize("low, high", [(CHAIN + 2e-12, CHAIN + 8e-12), (CHAIN - 8e-12, CHAIN - 2e-12), (CHAIN + 8e-12, CHAIN - 8e-12)])
def test_a_range_that_does_not_bracket_fails(low, high):
    with pytest.raises(MeasurementError, match="does not bracket"):
        stage.flip_point(arbiter(), low, high)


def test_a_metastable_run_closes_the_bracket():
    found, width = stage.flip_point(arbiter(undecided=0.0), CHAIN - 8e-12, CHAIN + 8e-12)
    assert found == pytest.approx(0.0, abs=0.2e-12)
    assert width == 0


def test_a_wide_final_bracket_fails():
    with pytest.raises(MeasurementError, match="final bracket"):
        stage.flip_point(arbiter(), CHAIN - 8e-12, CHAIN + 8e-12, steps=2)


@pytest.mark.parametrize("values", [(0.2, -0.5), (-0.5, 0.2)])
def test_the_worst_keeps_its_sign_in_either_order(values):
    assert stage.worst(values) == -0.5


@pytest.mark.parametrize("values", [(0.4, -0.1), (-0.1, 0.4)])
def test_the_worst_positive_value_in_either_order(values):
    assert stage.worst(values) == 0.4


def test_no_values_have_no_worst():
    with pytest.raises(MeasurementError):
        stage.worst([])


def test_the_deck_gets_the_corner_cells_and_parameters():
    text = stage.deck_text("header.inc", "cells.spice", [".subckt bias_nominal iref", ".ends bias_nominal"],
                           {"difference": 12.5e-12, "previous_difference": -30e-12, "release_lead": 0.0})
    lines = text.splitlines()
    assert lines[1:3] == [".include header.inc", ".include cells.spice"]
    assert ".param difference=1.25e-11" in lines
    assert ".param previous_difference=-3e-11" in lines
    assert f".param second_edge={stage.SECOND_EDGE:.6g}" in lines
    assert ".subckt bias_nominal iref" in lines
