import numpy as np
import pytest

from coptiq import post, segments
from coptiq.measure import MeasurementError
from coptiq.post import (BIAS_LINES, HOLD_OFFSET, MID_TRACK, PD_WINDOW, PERIOD, STILL_CYCLES, arrival,
                         power_down, report, settling_time, wake, wake_case, wake_short)

VDD = 1.2
STEP = 10e-12
PD_FALL = 34e-9
STOP = 258e-9


def write_columns(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")
    return path


def wake_file(path, high_from, low_from, high=55, low=5, pd_fall=PD_FALL, pd_rise=None, drift=0.0,
              supply=-2e-6, pin=5e-9):
    """A wake run: odd samples read high and even ones low, each 10 codes off until its good hold."""
    time = np.arange(0.0, STOP, STEP)
    columns = {"time": time}
    pd = np.where(time < pd_fall, VDD, 0.0)
    if pd_rise is not None:
        pd = np.where(time < pd_rise, 0.0, pd)
    columns["v(pd)"] = pd
    codes = np.zeros_like(time)
    for hold in np.arange(HOLD_OFFSET, STOP, PERIOD):
        if hold <= pd_fall:
            continue
        odd = round((hold - HOLD_OFFSET) / PERIOD) % 2 == 1
        settled, good = (high, high_from) if odd else (low, low_from)
        codes[time >= arrival(hold) + 100e-12] = settled if hold > good else settled - 4 if not odd else settled - 10
    for bit in range(6):
        columns[f"v(code{bit})"] = VDD * ((codes.astype(int) >> bit) & 1)
    columns["i(vdd)"] = np.where(time < pd_fall, supply, -1e-3)
    columns["i(viref)"] = np.where(time < pd_fall, pin, 20e-6)
    for line in BIAS_LINES:
        level = 0.5 * (1 - np.exp(-np.clip(time - pd_fall, 0, None) / 10e-9)) + drift * time / STOP
        columns[f"v(xchannel.{line})"] = np.where(time < pd_fall, 0.0, level)
    return write_columns(path, columns)


def currents_file(path, blocks=None, supply=None, pin=-3e-9):
    """A power-down deck's wrdata of alli: vdd, the pin and the blocks' own sources."""
    blocks = {"xbias": 1.2e-6, "xvdl": 0.5e-6, "xclockgen": -0.1e-6} if blocks is None else blocks
    time = np.arange(0.0, 40e-9, 50e-12)
    columns = {"time": time}
    total = sum(blocks.values())
    columns["vdd#branch"] = np.full_like(time, -total if supply is None else supply)
    columns["viref#branch"] = np.full_like(time, pin)
    for name, current in blocks.items():
        columns[f"vsupply_{name}#branch"] = np.full_like(time, current)
    return write_columns(path, columns)


# POWER-DOWN CURRENT

def test_power_down_counts_the_pin_magnitude_and_prints_every_block(tmp_path):
    figures = power_down(currents_file(tmp_path / "currents.txt"))
    # 1.6 uA from vdd and 3 nA out of the pin, both counted
    assert figures["pd_current_ua"] == pytest.approx(1.603)
    assert figures["pd_vdd_ua"] == pytest.approx(1.6)
    assert figures["pd_iref_ua"] == pytest.approx(-0.003)
    assert figures["pd_xbias_ua"] == pytest.approx(1.2)
    assert figures["pd_xclockgen_ua"] == pytest.approx(-0.1)
    assert figures["pd_blocks_ua"] == pytest.approx(1.8)


def test_power_down_current_out_of_vdd_counts_as_its_magnitude(tmp_path):
    figures = power_down(currents_file(tmp_path / "currents.txt", {"xbias": -0.4e-6}))
    assert figures["pd_current_ua"] == pytest.approx(0.403)


def test_blocks_that_miss_part_of_the_supply_fail(tmp_path):
    with pytest.raises(MeasurementError, match="blocks draw"):
        power_down(currents_file(tmp_path / "currents.txt", supply=-3e-6))


def test_power_down_without_block_sources_fails(tmp_path):
    with pytest.raises(MeasurementError, match="block supply"):
        power_down(currents_file(tmp_path / "currents.txt", blocks={}, supply=-1e-6))


def test_power_down_window_is_inside_the_deck():
    stop = float((segments.BENCHES / "power_down.sp").read_text().split("tran 50p ")[1].split()[0].rstrip("n")) * 1e-9
    assert PD_WINDOW[1] <= stop


# WAKE OF ONE RUN

def test_wake_is_the_later_input_and_counts_cycles(tmp_path):
    # the high input's first good conversion is held at 108 ns, the low one's at 132 ns,
    # and each code arrives 16.05 ns after its hold edge
    figures = wake_case(wake_file(tmp_path / "wake.txt", 100e-9, 125e-9), VDD, VDD)
    assert figures["wake_high_ns"] == pytest.approx(108 + 16.05 - 34, abs=0.01)
    assert figures["wake_low_ns"] == pytest.approx(132 + 16.05 - 34, abs=0.01)
    assert figures["wake_ns"] == pytest.approx(figures["wake_low_ns"])
    assert figures["wake_cycles"] == 15
    assert figures["settled_high_code"] == 55
    assert figures["settled_low_code"] == 5


def test_wake_in_either_order(tmp_path):
    figures = wake_case(wake_file(tmp_path / "wake.txt", 125e-9, 100e-9), VDD, VDD)
    assert figures["wake_ns"] == pytest.approx(figures["wake_high_ns"])
    assert figures["wake_high_ns"] == pytest.approx(140 + 16.05 - 34, abs=0.01)


def test_bias_lines_settle_to_their_running_level(tmp_path):
    figures = wake_case(wake_file(tmp_path / "wake.txt", 100e-9, 100e-9), VDD, VDD)
    # 0.5 V settling with a 10 ns time constant is within 5 mV 46 ns after PD falls, at 80 ns,
    # and the first mid-track reading after that is at 82 ns
    assert figures["settle_vn_ns"] == pytest.approx(48.0, abs=0.01)
    assert figures["bias_settle_ns"] == pytest.approx(48.0, abs=0.01)
    assert figures["running_vbc_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["still_v0_mv"] < 0.01


def test_a_bias_line_still_moving_shows_no_settled_code(tmp_path):
    # 10 mV over the run is 2.2 mV over the last six cycles
    path = wake_file(tmp_path / "wake.txt", 100e-9, 100e-9, drift=0.01)
    with pytest.raises(MeasurementError, match="moves by"):
        wake_case(path, VDD, VDD)


def test_codes_spread_in_the_still_cycles_fail(tmp_path):
    # the low input's codes are still off by 4 in the last cycles
    path = wake_file(tmp_path / "wake.txt", 100e-9, 220e-9)
    with pytest.raises(MeasurementError, match="low input"):
        wake_case(path, VDD, VDD)


def test_a_run_that_never_powers_down_fails(tmp_path):
    path = wake_file(tmp_path / "wake.txt", 100e-9, 100e-9, pd_fall=-1.0)
    with pytest.raises(MeasurementError, match="PD falls 0 times"):
        wake_case(path, VDD, VDD)


def test_short_pulse_counts_from_its_own_pd_fall(tmp_path):
    path = wake_file(tmp_path / "wake.txt", 100e-9, 100e-9, pd_fall=58e-9, pd_rise=18e-9)
    figures = wake_short([path], VDD, VDD)
    assert figures["wake_ns"] == pytest.approx(108 + 16.05 - 58, abs=0.01)


# WAKE COMMAND

def test_wake_prints_both_power_down_figures(tmp_path):
    figures = wake([currents_file(tmp_path / "currents.txt"), wake_file(tmp_path / "wake.txt", 100e-9, 100e-9)],
                   VDD, VDD)
    assert figures["pd_current_ua"] == pytest.approx(1.603)
    # 2 uA from vdd and 5 nA into the pin over the wake run's own power-down cycles
    assert figures["pd_current_wake_ua"] == pytest.approx(2.005, rel=1e-3)
    assert "wake_ns" in figures


def test_failed_wake_keeps_the_power_down_figures(tmp_path, capsys):
    currents = currents_file(tmp_path / "currents.txt")
    failure = MeasurementError("the wake deck aborted")
    with pytest.raises(MeasurementError) as raised:
        wake([currents, failure], VDD, VDD)
    assert raised.value.figures["pd_current_ua"] == pytest.approx(1.603)
    assert report("wake", lambda: wake([currents, failure], VDD, VDD)) == 1
    captured = capsys.readouterr()
    assert "pd_current_ua = 1.603" in captured.out
    assert "wake_ns" not in captured.out
    assert "aborted" in captured.err


def test_wake_needs_both_results(tmp_path):
    with pytest.raises(MeasurementError):
        wake([currents_file(tmp_path / "currents.txt")], VDD, VDD)


# SETTLING TO A GIVEN LEVEL

def test_settling_to_a_given_final_level():
    instants = np.arange(10) * 1e-9
    levels = np.array([0.0, 0.3, 0.45, 0.497, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5])
    assert settling_time(instants, levels, 0.0, 0.5) == pytest.approx(3e-9)
    # a final level that the run never reaches has no settling time
    assert settling_time(instants, levels, 0.0, 0.6) == np.inf


# DECKS

def test_each_corner_wakes_between_its_own_inputs(tmp_path, corner):
    for name, (high, low) in segments.WAKE_INPUTS.items():
        assert 0.4 <= low < high <= 0.8
        lines = segments.write_deck(tmp_path / name, "wake.sp", segments.wake_values(name)).read_text()
        assert f"wake_high={high} wake_low={low} pd_initial=1" in lines
    with pytest.raises(MeasurementError, match="corner"):
        segments.wake_values("fs")


def test_short_pulse_deck_powers_down_for_40_ns(tmp_path, corner):
    values = segments.wake_values("tt", segments.SHORT_PULSE)
    assert float(values["pd_fall"]) - float(values["pd_rise"]) == pytest.approx(40e-9)
    # both edges fall in the middle of a track phase
    for edge in (values["pd_rise"], values["pd_fall"]):
        assert float(edge) % PERIOD == pytest.approx(MID_TRACK)
    deck = segments.write_deck(tmp_path / "short", "wake.sp", values).read_text()
    assert "pd_initial=0 pd_rise=1.8e-08 pd_fall=5.8e-08 stop_time=2.82e-07" in deck


def test_wake_deck_saves_what_the_measurement_reads():
    text = (segments.BENCHES / "wake.sp").read_text()
    for line in BIAS_LINES:
        assert f"v(xchannel.{line})" in text.split("wrdata")[1]
    assert STILL_CYCLES * PERIOD < 258e-9 - PD_FALL


CHANNEL = """.subckt channel vin clk vdd vss
* BIAS
xbias iref pd vn
+ vdd vss bias
xvdl edge vn vdd vss vdl_array
.ends channel
"""


def test_channel_blocks_get_supplies_of_their_own():
    blocks = segments.channel_blocks(CHANNEL)
    assert blocks == [
        "xbias iref pd vn vdd_xbias vss bias",
        "vsupply_xbias vdd vdd_xbias 0",
        "xvdl edge vn vdd_xvdl vss vdl_array",
        "vsupply_xvdl vdd vdd_xvdl 0",
    ]


def test_a_block_without_vdd_fails():
    with pytest.raises(MeasurementError, match="xvdl"):
        segments.channel_blocks(CHANNEL.replace("xvdl edge vn vdd vss", "xvdl edge vn vddv vss"))
    with pytest.raises(MeasurementError, match="not found"):
        segments.channel_blocks("xbias a b vdd bias\n")


def test_the_project_channel_splits_into_its_blocks():
    blocks = segments.channel_blocks((segments.ROOT / "cells" / "channel.spice").read_text())
    names = [line.split()[0] for line in blocks if line.startswith("x")]
    assert {"xbias", "xclockgen", "xvdl"} <= set(names)
    assert len(blocks) == 2 * len(names)


def test_power_down_deck_writes_its_blocks_beside_it(tmp_path, corner):
    deck = segments.power_down_deck(tmp_path / "power_down")
    assert (deck.parent / "channel_blocks.spice").read_text().startswith("xbias ")
    assert "wrdata waves.txt alli" in deck.read_text()


def test_a_ripple_from_the_alternating_input_is_not_movement(tmp_path):
    path = wake_file(tmp_path / "wake.txt", 100e-9, 100e-9)
    text = path.read_text().splitlines()
    names = text[0].split()
    table = np.loadtxt(text[1:])
    # 2 mV higher on every other cycle, steady otherwise
    column = names.index("v(xchannel.vlift)")
    table[:, column] += 2e-3 * (np.floor(table[:, 0] / PERIOD) % 2)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
    figures = wake_case(path, VDD, VDD)
    assert figures["still_vlift_mv"] < 0.01
