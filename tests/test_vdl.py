from pathlib import Path

import numpy as np
import pytest

from coptiq import vdl
from coptiq.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
RISE = 40e-12

# A line with a 10 ps step. Stage 20's threshold sits 4 ps and stage 21's 2 ps late, so the
# steps into stages 20, 21 and 22 are 14, 8 and 8 ps and the DNL spans +0.4 to -0.2 LSB.
REFERENCE = 8.7153e-9
DIFFERENCE = 640.25e-12
FIRST = 4.6e-12
STEP = 10e-12
SLOW_DELAY = 65.3e-12
DECISION = 13.6137e-9
SWING = 0.6


def thresholds(first=FIRST, step=STEP, bumps=None):
    bumps = bumps or {}
    return np.array([first + step * (stage - 1) + bumps.get(stage, 0.0) for stage in range(1, vdl.STAGES + 1)])


def line_edges(levels, offsets, first_tap=None):
    """Edges of a line whose stage thresholds, with the given arbiter offsets, are levels."""
    slow = REFERENCE + 0.2e-9 + SLOW_DELAY * np.arange(vdl.STAGES + 1)
    taps = np.empty(vdl.STAGES + 1)
    taps[1:] = DIFFERENCE - levels + offsets
    taps[0] = taps[1] + STEP if first_tap is None else first_tap
    decided = slow[1:] + 30e-12
    decided[-1] = DECISION
    return vdl.LineEdges(REFERENCE, REFERENCE + DIFFERENCE, slow, slow + taps, decided,
                         np.zeros(vdl.STAGES, dtype=bool), {}, SWING)


# FIGURES

def test_figures_of_a_known_line(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    offsets = np.zeros(vdl.STAGES)
    results, levels, dnl = vdl.figures(line_edges(thresholds(bumps={20: 4e-12, 21: 2e-12}), offsets), offsets)
    assert results["delta_ps"] == pytest.approx(10.0, abs=1e-6)
    assert results["dnl_max_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert results["dnl_min_lsb"] == pytest.approx(-0.2, abs=1e-6)
    assert results["last_decision_ns"] == pytest.approx(5.6137, abs=1e-6)
    assert results["array_inl_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert results["line_step_ps"] == pytest.approx(10.0, abs=1e-6)
    assert results["stage_step_spread"] == pytest.approx(0.4, abs=1e-6)
    assert results["supply_term_v"] == pytest.approx(SWING)
    assert levels[19] == pytest.approx(FIRST + 190e-12 + 4e-12, abs=1e-18)
    assert dnl[18:21] == pytest.approx([0.4, -0.2, -0.2], abs=1e-6)


def test_offsets_move_the_thresholds_with_their_sign():
    # A straight line of arrivals: the bumps come from the arbiters alone.
    offsets = np.zeros(vdl.STAGES)
    offsets[19], offsets[20] = 4e-12, 2e-12
    edges = line_edges(thresholds(), np.zeros(vdl.STAGES))
    results, levels, _ = vdl.figures(edges, offsets)
    assert results["dnl_max_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert results["dnl_min_lsb"] == pytest.approx(-0.2, abs=1e-6)
    assert levels[19] - levels[18] == pytest.approx(14e-12, abs=1e-18)
    # The same offsets with the opposite sign give the mirrored DNL.
    results, _, _ = vdl.figures(edges, -offsets)
    assert results["dnl_max_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert results["dnl_min_lsb"] == pytest.approx(-0.4, abs=1e-6)


def test_offsets_and_arrivals_add():
    offsets = np.zeros(vdl.STAGES)
    offsets[40] = -3e-12
    edges = line_edges(thresholds(bumps={41: 5e-12}), offsets)
    line_only, _, _ = vdl.figures(edges, np.zeros(vdl.STAGES))
    assert line_only["dnl_max_lsb"] == pytest.approx(0.8, abs=1e-6)
    results, _, _ = vdl.figures(edges, offsets)
    assert results["dnl_max_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert results["dnl_min_lsb"] == pytest.approx(-0.5, abs=1e-6)


@pytest.mark.parametrize("bumps, highest, lowest", [
    ({10: 3e-12, 40: -6e-12}, 0.6, -0.6),
    ({10: -6e-12, 40: 3e-12}, 0.6, -0.6),
    ({10: 1e-12, 40: -2.5e-12}, 0.25, -0.25),
    ({10: -2.5e-12, 40: 1e-12}, 0.25, -0.25),
])
def test_the_worst_step_is_picked_in_either_order(bumps, highest, lowest):
    offsets = np.zeros(vdl.STAGES)
    results, _, _ = vdl.figures(line_edges(thresholds(bumps=bumps), offsets), offsets)
    assert results["dnl_max_lsb"] == pytest.approx(highest, abs=1e-6)
    assert results["dnl_min_lsb"] == pytest.approx(lowest, abs=1e-6)


def test_a_swapped_edge_fails():
    offsets = np.zeros(vdl.STAGES)
    edges = line_edges(thresholds(), offsets)
    swapped = edges._replace(slow=edges.fast, fast=edges.slow)
    with pytest.raises(MeasurementError):
        vdl.figures(swapped, offsets)


def test_step_follows_the_line():
    offsets = np.zeros(vdl.STAGES)
    results, _, _ = vdl.figures(line_edges(thresholds(step=7.5e-12), offsets, first_tap=None), offsets)
    assert results["delta_ps"] == pytest.approx(7.5, abs=1e-6)
    assert results["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_first_eight_against_last_eight():
    offsets = np.zeros(vdl.STAGES)
    levels = thresholds()
    levels[:8] = FIRST + 10.5e-12 * np.arange(8) - 3.5e-12
    edges = line_edges(levels, offsets, first_tap=DIFFERENCE - levels[0] + 10.5e-12)
    results, _, _ = vdl.figures(edges, offsets)
    assert results["first8_last8_ratio"] == pytest.approx(1.05, abs=1e-9)


def test_offset_spread():
    offsets = np.linspace(-1e-12, 3e-12, vdl.STAGES)
    results, _, _ = vdl.figures(line_edges(thresholds(), offsets), offsets)
    assert results["arbiter_offset_mean_ps"] == pytest.approx(1.0, abs=1e-9)
    assert results["arbiter_offset_sigma_ps"] == pytest.approx(np.std(offsets, ddof=1) * 1e12, abs=1e-9)
    assert results["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("offsets", [np.zeros(63), np.full(vdl.STAGES, np.nan)])
def test_missing_offsets_fail(offsets):
    edges = line_edges(thresholds(), np.zeros(vdl.STAGES))
    with pytest.raises(MeasurementError, match="offsets"):
        vdl.figures(edges, offsets)


def test_a_line_that_runs_backwards_fails():
    offsets = np.zeros(vdl.STAGES)
    with pytest.raises(MeasurementError):
        vdl.figures(line_edges(thresholds(first=640e-12, step=-STEP), offsets), offsets)


# NETLIST
# A small array with the same shape as cells/vdl_array.spice: 64 stages, an arbiter on the
# like nodes of both chains, a latch inside it and a wire load on each held bit.

def netlist(arbiter_extra=""):
    lines = [
        ".subckt inverter in out vddv vdd vss",
        "xp out in vddv vdd sg13_lv_pmos w=1u l=0.13u",
        "xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u $ pull-down",
        ".ends inverter",
        ".subckt latch set_b q vddv vdd vss",
        "xq q set_b vddv vdd sg13_lv_pmos w=0.3u l=0.13u",
        ".ends latch",
        ".subckt arbiter slow fast therm pd vddv vdd vss",
        "xin_p outp slow vss vss sg13_lv_nmos w=0.6u",
        "+ l=0.2u",
        "xin_m outm fast vss vss sg13_lv_nmos w=0.6u l=0.2u",
        "xhold outm therm vddv vdd vss latch",
        arbiter_extra,
        ".ends arbiter",
        ".subckt vernier_stage slow_in fast_in slow_out fast_out therm pd vn vp vddv vdd vss",
        "xslow slow_in slow_out vddv vdd vss inverter",
        "xfast fast_in fast_out vddv vdd vss inverter",
        "cdelta slow_out vss 5f",
        "xarb slow_out fast_out therm pd vddv vdd vss arbiter",
        ".ends vernier_stage",
        ".subckt vdl_array edge_ref edge_conv vn vp pd",
        "+ " + " ".join(f"therm{stage}" for stage in range(1, vdl.STAGES + 1)),
        "+ vdd vss",
        "xfirst edge_ref edge_conv slow0 fast0 spare0 pd vn vp vddv vdd vss vernier_stage",
    ]
    for stage in range(1, vdl.STAGES + 1):
        lines.append(f"xstage{stage} slow{stage - 1} fast{stage - 1} slow{stage} fast{stage} therm{stage}"
                     " pd vn vp vddv vdd vss vernier_stage")
        lines.append(f"cwire_therm{stage} therm{stage} vss 15f $ wire")
    lines.append(".ends vdl_array")
    return "\n".join(line for line in lines if line) + "\n"


BENCH = "\n".join([
    "Vernier line",
    "xvdl edge_ref edge_conv vn vp pd",
    "+ " + " ".join(f"therm{stage}" for stage in range(1, vdl.STAGES + 1)),
    "+ vdd 0 vdl_array",
    ".end",
]) + "\n"


def layout():
    return vdl.array_layout(vdl.read_cells(netlist()), BENCH)


def test_the_layout_follows_the_netlist():
    found = layout()
    assert found.inputs == ("slow_in", "fast_in")
    assert found.taps == ("slow_out", "fast_out")
    assert found.held_port == "therm"
    assert found.shared == {"pd": "pd", "vn": "vn", "vp": "vp", "vddv": "xvdl.vddv", "vdd": "vdd", "vss": "0"}
    assert found.slow[0] == "xvdl.slow0" and found.fast[64] == "xvdl.fast64"
    assert found.held[4] == "therm5"
    assert found.loads == ("cwire_therm1_{copy} {therm} {vss} 15f",)


def test_arbiter_devices_are_found_below_the_arbiter():
    cells = vdl.read_cells(netlist())
    devices = vdl.arbiter_devices(cells, layout())
    assert devices == [("xin_p", "nsg13_lv_nmos"), ("xin_m", "nsg13_lv_nmos"), ("xhold.xq", "nsg13_lv_pmos")]


def test_an_arbiter_device_that_cannot_be_replayed_fails():
    cells = vdl.read_cells(netlist("xcap outp vss cap_cmim w=2u l=2u"))
    with pytest.raises(MeasurementError, match="cap_cmim"):
        vdl.arbiter_devices(cells, layout())


def test_nominal_copies_turn_the_draw_off():
    lines = vdl.nominal_cells(vdl.read_cells(netlist()), "vernier_stage")
    assert ".subckt vernier_stage_nominal slow_in fast_in slow_out fast_out therm pd vn vp vddv vdd vss" in lines
    assert "xarb slow_out fast_out therm pd vddv vdd vss arbiter_nominal" in lines
    assert "xin_p outp slow vss vss sg13_lv_nmos w=0.6u l=0.2u mm_ok=0" in lines
    assert lines.index(".subckt latch_nominal set_b q vddv vdd vss") < lines.index(".subckt arbiter_nominal slow fast therm pd vddv vdd vss")


@pytest.mark.parametrize("text", [
    ".subckt arbiter slow fast\nxin a b c d sg13_lv_nmos w=1u\n",
    ".ends arbiter\n",
    "+ w=1u\n",
])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(MeasurementError):
        vdl.read_cells(text)


def test_a_netlist_without_the_array_fails():
    with pytest.raises(MeasurementError, match="vdl_array"):
        vdl.array_layout(vdl.read_cells(".subckt arbiter slow fast therm\n.ends\n"), BENCH)


def test_a_missing_stage_fails():
    text = netlist().replace("xstage37 ", "xstagex ")
    with pytest.raises(MeasurementError, match="xstage37"):
        vdl.array_layout(vdl.read_cells(text), BENCH)


# DRAWN VALUES

def draw_log(skip=None, garble=None):
    devices = vdl.arbiter_devices(vdl.read_cells(netlist()), layout())
    lines = ["Doing analysis at TEMP = 27.000000"]
    for number, command in enumerate(vdl.draw_prints(devices)):
        name = command.split(" ", 1)[1]
        value = "nan" if name == garble else f"{1e-3 * number:.12e}"
        if name != skip:
            lines.append(f"{name} = {value}")
    return devices, "\n".join(lines)


def test_draws_are_read_for_every_stage():
    devices, log = draw_log()
    draws = vdl.read_draws(log, devices)
    assert len(draws) == vdl.STAGES
    per_stage = len(devices) * len(vdl.REPLAYED)
    assert draws[1][("xin_m", "nsg13_lv_nmos", "factuo")] == pytest.approx(1e-3 * (per_stage + 5))


@pytest.mark.parametrize("which", ["skip", "garble"])
def test_a_missing_draw_fails(which):
    name = "@n.xvdl.xstage12.xarb.xhold.xq.nsg13_lv_pmos[w]"
    devices, log = draw_log(**{which: name})
    with pytest.raises(MeasurementError, match="xstage12.xarb.xhold.xq"):
        vdl.read_draws(log, devices)


# WAVEFORMS

TIME = np.arange(7.9e-9, 15.5e-9, 1e-12)
RELEASED = 8.3e-9  # the first conversion's bits are low from here
TRIP_LEAD = 10e-12  # the starved node crosses vdd/2 this long before its tap


def ramp(centre, falling=False):
    """Straight edge through vdd/2 at centre, so linear interpolation finds it exactly."""
    rising = VDD * np.clip((TIME - centre) / RISE + 0.5, 0.0, 1.0)
    return VDD - rising if falling else rising


def columns(taps, edges=None, late_previous=True, undecided=None, held_level=None, resting=True):
    """Waveforms as the line run writes them, for arrivals given as tap differences."""
    edges = line_edges(thresholds(), np.zeros(vdl.STAGES)) if edges is None else edges
    found = layout()
    waves = {
        "time": TIME,
        "v(edge_ref)": np.maximum(ramp(8.2e-9, falling=True), ramp(edges.reference)),
        "v(edge_conv)": np.maximum(ramp(8.2e-9, falling=True), ramp(edges.converter)),
        "v(pd)": np.zeros(TIME.size),
        "v(vn)": np.full(TIME.size, 0.45),
        "v(vp)": np.full(TIME.size, 0.71),
        "v(xvdl.vddv)": np.full(TIME.size, 1.19),
        "v(vdd)": np.full(TIME.size, VDD),
    }
    for stage in range(vdl.STAGES + 1):
        slow, fast = edges.slow[stage], edges.fast[stage]
        # the first conversion's pulse until its return wave passes, later at the far end
        back = 8.25e-9 + (0.35e-9 if late_previous and stage > 50 else 0.0)
        waves[f"v({found.slow[stage]})"] = np.maximum(ramp(back, falling=True), ramp(slow))
        waves[f"v({found.fast[stage]})"] = np.maximum(ramp(back + 1e-12, falling=True), ramp(fast))
        if stage == vdl.MIDDLE_STAGE:
            for chain, node in zip((slow, fast), vdl.STARVED):
                waves[f"v(xvdl.xstage{stage}.{node})"] = ramp(chain - TRIP_LEAD, falling=True)
        if stage == 0:
            continue
        decided = edges.decided[stage - 1]
        plus = np.full(TIME.size, VDD) if stage == undecided else ramp(decided, falling=True)
        first, second = vdl.ARBITER_DECISION
        waves[f"v(xvdl.xstage{stage}.{vdl.ARBITER}.{first})"] = plus
        waves[f"v(xvdl.xstage{stage}.{vdl.ARBITER}.{second})"] = np.full(TIME.size, VDD)
        level = held_level if held_level is not None and stage == 30 else VDD * (stage < 33)
        rest = 0.0 if resting or stage != 40 else VDD
        waves[f"v(therm{stage})"] = np.where(TIME < RELEASED, level, rest)
    return waves


def test_arrivals_and_decisions_are_read():
    edges = line_edges(thresholds(bumps={20: 4e-12}), np.zeros(vdl.STAGES))
    found = vdl.line_edges(columns(None, edges), VDD, layout())
    assert found.reference == pytest.approx(edges.reference, abs=1e-16)
    assert found.slow == pytest.approx(edges.slow, abs=1e-16)
    assert found.fast == pytest.approx(edges.fast, abs=1e-16)
    assert found.decided == pytest.approx(edges.decided, abs=1e-16)
    assert list(found.previous) == [stage < 33 for stage in range(1, vdl.STAGES + 1)]
    assert found.levels == {"pd": 0.0, "vn": 0.45, "vp": 0.71, "vddv": 1.19, "vdd": VDD, "vss": 0.0}
    # the trip point sits TRIP_LEAD before the tap crossing on the falling starved node
    assert found.swing == pytest.approx(1.19 - VDD * (0.5 - TRIP_LEAD / RISE), abs=1e-9)
    results, _, _ = vdl.figures(found, np.zeros(vdl.STAGES))
    assert results["dnl_max_lsb"] == pytest.approx(0.4, abs=1e-4)


def test_a_bit_that_is_not_back_at_rest_fails():
    with pytest.raises(MeasurementError, match="stage 40 is not back at rest"):
        vdl.line_edges(columns(None, resting=False), VDD, layout())


def test_an_undecided_stage_fails_by_name():
    with pytest.raises(MeasurementError, match="stage 17 has not decided"):
        vdl.line_edges(columns(None, undecided=17), VDD, layout())


def test_a_held_bit_between_levels_fails():
    with pytest.raises(MeasurementError, match="stage 30"):
        vdl.line_edges(columns(None, held_level=0.6), VDD, layout())


def test_an_edge_that_never_arrives_fails():
    waves = columns(None)
    waves["v(xvdl.fast12)"] = np.zeros(TIME.size)
    with pytest.raises(MeasurementError, match="fast edge never reaches stage 12"):
        vdl.line_edges(waves, VDD, layout())


def test_a_missing_vector_fails():
    waves = columns(None)
    del waves[f"v(xvdl.xstage37.{vdl.ARBITER}.{vdl.ARBITER_DECISION[1]})"]
    with pytest.raises(MeasurementError, match="xstage37"):
        vdl.line_edges(waves, VDD, layout())


@pytest.mark.parametrize("case", ["garbled.wrdata", "ragged.wrdata", "ramp_plain.wrdata"])
def test_unreadable_files_fail(case):
    with pytest.raises(MeasurementError):
        vdl.read_edges(CASES / case)


def test_a_file_with_the_input_edges_alone_fails():
    waves = vdl.read_edges(CASES / "vdl_edges_inputs_only.wrdata")
    with pytest.raises(MeasurementError, match="xvdl.slow0"):
        vdl.line_edges(waves, VDD, layout())


# ARBITER SEARCH

def arbiters(flips, own_step=10e-12):
    """A decide function for arbiters that flip at the given tap differences."""
    calls = []

    def decide(differences, only=None):
        calls.append(np.array(differences))
        chosen = np.arange(len(flips)) if only is None else np.asarray(only)
        taps = np.asarray(differences)[chosen] - own_step
        return (taps > flips[chosen]).astype(int), taps

    return decide, calls


def test_the_search_finds_every_flip_point():
    flips = np.linspace(-3e-12, 5e-12, vdl.STAGES)
    flips[7] = 0.4e-12
    decide, calls = arbiters(flips)
    found, widths = vdl.search_flips(decide, np.full(vdl.STAGES, -10e-12), np.full(vdl.STAGES, 30e-12), steps=11)
    assert len(calls) == 11
    assert np.all(widths <= 40e-12 / 2 ** 11 + 1e-18)
    assert found == pytest.approx(flips, abs=40e-12 / 2 ** 12 + 1e-18)


def test_only_an_arbiter_near_a_range_end_runs_at_the_end():
    flips = np.zeros(vdl.STAGES)
    flips[3] = 19.99e-12
    decide, calls = arbiters(flips)
    runs = []

    def recorded(differences, only=None):
        runs.append(None if only is None else list(only))
        return decide(differences, only)

    found, _ = vdl.search_flips(recorded, np.full(vdl.STAGES, -10e-12), np.full(vdl.STAGES, 30e-12))
    assert runs == [None] * vdl.SEARCH_STEPS + [[3]]
    assert found[3] == pytest.approx(19.99e-12, abs=0.1e-12)


def kicked(flips, jump):
    """Arbiters whose decision moves their own taps by jump, a 1 one way and a 0 the other."""
    decide, _ = arbiters(flips)

    def kicked_decide(differences, only=None):
        held, taps = decide(differences, only)
        return held, taps + np.where(held == 1, jump / 2, -jump / 2)

    return kicked_decide


def test_a_kickback_jump_within_the_tolerance_centres_the_flip_point():
    flips = np.zeros(vdl.STAGES)
    found, widths = vdl.search_flips(kicked(flips, 0.3e-12), np.full(vdl.STAGES, -10e-12), np.full(vdl.STAGES, 30e-12))
    assert np.all(widths == pytest.approx(0.3e-12, abs=0.2e-12))
    assert found == pytest.approx(flips, abs=0.1e-12)


def test_a_bracket_wider_than_the_kickback_row_fails():
    flips = np.zeros(vdl.STAGES)
    with pytest.raises(MeasurementError, match="span more than 0.5 ps"):
        vdl.search_flips(kicked(flips, 0.6e-12), np.full(vdl.STAGES, -10e-12), np.full(vdl.STAGES, 30e-12))


def test_the_search_fails_unless_it_brackets_every_flip_point():
    flips = np.zeros(vdl.STAGES)
    flips[22] = 25e-12
    decide, _ = arbiters(flips)
    with pytest.raises(MeasurementError, match="arbiters 23$"):
        vdl.search_flips(decide, np.full(vdl.STAGES, -10e-12), np.full(vdl.STAGES, 30e-12))
    flips[22], flips[40] = -25e-12, 30e-12
    decide, _ = arbiters(flips)
    with pytest.raises(MeasurementError, match="arbiters 23 41"):
        vdl.search_flips(decide, np.full(vdl.STAGES, -10e-12), np.full(vdl.STAGES, 30e-12))


# MAIN

def test_main_fails_without_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert vdl.main([]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_without_the_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert vdl.main([]) == 1
    assert capsys.readouterr().out == ""


def test_a_search_deck_replays_each_draw_on_its_own_copy():
    cells = vdl.read_cells(netlist())
    found = layout()
    draws = [{("xin_p", "nsg13_lv_nmos", "delvto"): 1e-3 * copy} for copy in range(1, vdl.STAGES + 1)]
    previous = np.arange(vdl.STAGES) % 2 == 0
    text = vdl.arbiter_deck("header.spice", vdl.nominal_cells(cells, found.stage_cell), found,
                            {"pd": 0.0, "vn": 0.45, "vp": 0.71, "vddv": 1.19, "vdd": VDD, "vss": 0.0},
                            draws, previous, np.full(vdl.STAGES, 10e-12), 10e-12, range(33, 65))
    lines = text.splitlines()
    assert "alter @n.xcopy40.xarb.xin_p.nsg13_lv_nmos[delvto] = 0.04" in lines
    assert not any(line.startswith("xcopy1 ") for line in lines)
    assert "xload40 slow_out_copy40 fast_out_copy40 slow_out_load40 fast_out_load40 therm_load40" \
           " shared_pd shared_vn shared_vp shared_vddv shared_vdd 0 vernier_stage_load" in lines
    assert "cwire_therm1_40 therm_copy40 0 15f" in lines
    # the fast input of copy 33 (previous decision 1) follows the slow one by the step plus the margin
    fast = next(line for line in lines if line.startswith("vfast_in_copy33 "))
    assert f"{vdl.FIRST_EDGE + 40e-12:.6g} 0" in fast
    assert f"{vdl.SECOND_EDGE + 10e-12:.6g} 0" in fast


def search_columns(previous, taps, held_after, held_before=None, rest=0.0):
    time = np.arange(0.0, vdl.SEARCH_STOP, 1e-12)
    waves = {"time": time}
    for copy in range(1, vdl.STAGES + 1):
        slow = vdl.SECOND_EDGE + 0.1e-9
        waves[f"v(slow_out_copy{copy})"] = VDD * np.clip((time - slow) / RISE + 0.5, 0, 1)
        waves[f"v(fast_out_copy{copy})"] = VDD * np.clip((time - slow - taps[copy - 1]) / RISE + 0.5, 0, 1)
        before = VDD * previous[copy - 1] if held_before is None else held_before
        first = (time > vdl.FIRST_EDGE + 0.1e-9) & (time < vdl.FIRST_EDGE + vdl.PULSE)
        held = np.where(first, before, np.where(time < vdl.SECOND_EDGE + 0.2e-9, rest, held_after[copy - 1]))
        waves[f"v(therm_copy{copy})"] = held
    return waves


def test_search_outcomes_are_read():
    previous = np.arange(vdl.STAGES) % 3 == 0
    taps = np.linspace(-2e-12, 2e-12, vdl.STAGES)
    after = VDD * (taps > 0.1e-12)
    held, found = vdl.arbiter_outcome(search_columns(previous, taps, after), VDD, layout(), previous,
                                      range(1, vdl.STAGES + 1))
    assert list(held) == [int(tap > 0.1e-12) for tap in taps]
    assert found == pytest.approx(taps, abs=1e-16)


def test_a_search_copy_that_lost_its_previous_decision_fails():
    previous = np.ones(vdl.STAGES, dtype=bool)
    waves = search_columns(previous, np.zeros(vdl.STAGES), np.full(vdl.STAGES, VDD), held_before=0.0)
    with pytest.raises(MeasurementError, match="arbiter 1 does not repeat"):
        vdl.arbiter_outcome(waves, VDD, layout(), previous, range(1, vdl.STAGES + 1))


def test_a_search_copy_still_deciding_before_the_measured_edges_fails():
    previous = np.ones(vdl.STAGES, dtype=bool)
    waves = search_columns(previous, np.zeros(vdl.STAGES), np.full(vdl.STAGES, VDD), rest=VDD)
    with pytest.raises(MeasurementError, match="arbiter 1 is not back at rest"):
        vdl.arbiter_outcome(waves, VDD, layout(), previous, range(1, vdl.STAGES + 1))


def test_an_undecided_search_copy_is_reported():
    previous = np.zeros(vdl.STAGES, dtype=bool)
    after = np.zeros(vdl.STAGES)
    after[44] = 0.55
    waves = search_columns(previous, np.zeros(vdl.STAGES), after)
    held, _ = vdl.arbiter_outcome(waves, VDD, layout(), previous, range(1, vdl.STAGES + 1))
    assert held[44] == vdl.UNDECIDED
    assert np.all(np.delete(held, 44) == 0)


def test_a_metastable_arbiter_closes_its_bracket():
    flips = np.full(vdl.STAGES, 1e-12)
    decide, calls = arbiters(flips)

    def metastable(differences, only=None):
        held, taps = decide(differences, only)
        if len(calls) == 2:
            held[5] = vdl.UNDECIDED
        return held, taps

    found, widths = vdl.search_flips(metastable, np.full(vdl.STAGES, -10e-12), np.full(vdl.STAGES, 30e-12))
    assert widths[5] == 0.0
    assert found[5] == pytest.approx(calls[1][5] - 10e-12, abs=1e-18)
    assert len(calls) == vdl.SEARCH_STEPS + 2
    assert found[6] == pytest.approx(1e-12, abs=0.02e-12)


def test_an_undecided_arbiter_at_a_range_end_fails():
    decide, _ = arbiters(np.zeros(vdl.STAGES))

    def undecided(differences, only=None):
        held, taps = decide(differences, only)
        chosen = np.arange(vdl.STAGES) if only is None else np.asarray(only)
        held[chosen == 30] = vdl.UNDECIDED
        return held, taps

    with pytest.raises(MeasurementError, match="arbiters 31$"):
        vdl.search_flips(undecided, np.full(vdl.STAGES, -10e-12), np.full(vdl.STAGES, 30e-12))


# CONVERTER SPAN

def span_columns(low_lag, high_lag):
    time = np.arange(0.0, 48e-9, 1e-12)
    waves = {"time": time, "v(edge_ref)": np.zeros(time.size), "v(edge_conv)": np.zeros(time.size)}
    for sample in range(6):
        hold = sample * 8e-9 + 4e-9
        lag = low_lag if sample < 4 else high_lag
        reference = hold + 1.1e-9
        waves["v(edge_ref)"] = np.maximum(waves["v(edge_ref)"], ramp_at(time, reference, hold + 8.2e-9))
        waves["v(edge_conv)"] = np.maximum(waves["v(edge_conv)"], ramp_at(time, reference + lag, hold + 8.2e-9))
    return waves


def ramp_at(time, rise, fall):
    return VDD * np.clip(np.minimum((time - rise) / RISE + 0.5, (fall - time) / RISE + 0.5), 0.0, 1.0)


def test_span_is_the_lag_at_08_minus_the_lag_at_04():
    assert vdl.converter_span(span_columns(20e-12, 660e-12), VDD) == pytest.approx(640e-12, abs=1e-15)


def test_a_span_that_runs_backwards_fails():
    with pytest.raises(MeasurementError, match="does not move later"):
        vdl.converter_span(span_columns(660e-12, 20e-12), VDD)


def test_a_span_file_without_edges_fails():
    waves = span_columns(20e-12, 660e-12)
    del waves["v(edge_conv)"]
    with pytest.raises(MeasurementError, match="edge_conv"):
        vdl.converter_span(waves, VDD)


def test_searched_copies_are_released_before_each_pulse():
    points = [float(value) for value in vdl._release_points(VDD).split()]
    times, levels = points[0::2], points[1::2]
    assert times == sorted(times)
    for start, stop in vdl.RELEASES:
        assert np.interp(0.5 * (start + stop), times, levels) == 0.0
    assert np.interp(vdl.FIRST_EDGE, times, levels) == VDD
    assert np.interp(vdl.SECOND_EDGE, times, levels) == VDD
    assert vdl.RELEASES[1][0] > vdl.FIRST_EDGE + vdl.PULSE


# LINE DECK RELEASE

@pytest.mark.parametrize("corner, width", [("tt", 0.40e-9), ("ss_cold", 0.63e-9), ("ff_hot", 0.30e-9), ("unlisted", 0.63e-9)])
def test_the_line_deck_releases_for_as_long_as_rel_at_the_corner(monkeypatch, corner, width):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    text = vdl.line_deck(vdl.LINE_DECK.read_text(), "header.spice", "cells.spice", layout(), [])
    parameters = next(line for line in text.splitlines() if line.startswith(".param first_reference"))
    assert f"release_width={width:g}" in parameters
    assert f"measured_reference={vdl.EDGE_TIMES['release'] + width + 0.5e-9:g}" in parameters
    assert vdl.hold_edge() == pytest.approx(vdl.EDGE_TIMES["release"] + width + 0.5e-9 - 1.1e-9)
    assert f"time > {vdl.EDGE_TIMES['release'] + width:g} &&" in text
