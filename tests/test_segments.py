import re
from pathlib import Path

import pytest

from coptiq import segments
from coptiq.measure import MeasurementError
from coptiq.timing import channel_segments

CASE = Path(__file__).parent / "cases" / "declared_params.sp"


def test_declared_values_are_replaced_in_place():
    lines = CASE.read_text().splitlines()
    changed = segments.set_parameters(lines, {"count": 1, "stop_time": "4.13e-08", "library": '"/lib/x.so"'})
    assert changed[3] == ".param first=0 count=1 stop_time=4.13e-08"
    assert changed[2] == '.param library="/lib/x.so"'
    # expressions that use a name, and the .csparam line, are left alone
    assert changed[4:] == lines[4:]


def test_undeclared_parameter_fails():
    lines = CASE.read_text().splitlines()
    with pytest.raises(MeasurementError, match="ramp"):
        segments.set_parameters(lines, {"ramp": 2})
    # a name used in an expression is not declared by it
    with pytest.raises(MeasurementError):
        segments.set_parameters(lines, {"ramp_stop_time": 2})


def test_channel_deck_gets_corner_nodesets_and_segment(tmp_path, corner):
    header, netlist = corner
    nodesets = [".nodeset v(xchannel.vn)=0.65"]
    first, count = channel_segments()[-1]
    deck = segments.write_deck(tmp_path / "segment3", "channel.sp", segments.segment_values(first, count), nodesets)
    lines = deck.read_text().splitlines()
    assert lines[1:3] == [f".include {header}", f".include {netlist}"]
    assert lines[lines.index(".control") - 1] == nodesets[0]
    assert f".param first_sample={first} segment_samples={count} warm_up=10 stop_time=2.251e-07" in lines
    assert f'.param encoder_library="{segments.ENCODER_LIBRARY}"' in lines
    assert lines[-1] == ".end"


@pytest.mark.parametrize("name, cycles", [("tt", 10), ("ss_cold", 9), ("ff_hot", 12), ("ff_cold", 12), (None, 12)])
def test_each_corner_warms_up_for_its_own_cycles(monkeypatch, name, cycles):
    # a corner without a measured warm-up takes the longest
    if name is None:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CORNER", name)
    values = segments.segment_values(16, 17)
    assert values["warm_up"] == cycles
    assert float(values["stop_time"]) == pytest.approx((cycles + 16) * 8e-9 + 4e-9 + 8.05e-9 + 8e-9 + 4e-9 + 1e-9, rel=1e-3)
    assert segments.under_range_values()["warm_up"] == 2


def test_under_range_deck_holds_a_high_then_a_low_sample(tmp_path, corner):
    deck = segments.write_deck(tmp_path / "under_range", "channel.sp", segments.under_range_values())
    lines = deck.read_text().splitlines()
    assert ".param ramp_start = 0.79" in lines
    assert ".param ramp_end = 0.2" in lines
    stop = segments.under_range_values()["stop_time"]
    assert f".param first_sample=0 segment_samples=2 warm_up=2 stop_time={stop}" in lines


def test_every_run_deck_is_declared_and_finds_its_files(tmp_path, corner):
    decks = [segments.write_deck(tmp_path / "bias_op", "bias_op.sp")]
    for index, (first, count) in enumerate(channel_segments()):
        decks.append(segments.write_deck(tmp_path / f"segment{index}", "channel.sp", segments.segment_values(first, count)))
    for corner in segments.WAKE_INPUTS:
        decks.append(segments.write_deck(tmp_path / corner, "wake.sp", segments.wake_values(corner)))
    decks.append(segments.write_deck(tmp_path / "short", "wake.sp", segments.wake_values("tt", segments.SHORT_PULSE)))
    decks.append(segments.power_down_deck(tmp_path / "power_down"))
    for deck in decks:
        init = (deck.parent / ".spiceinit").read_text().splitlines()
        assert "set num_threads=1" in init
        assert f"setcs sourcepath = ( $sourcepath '{segments.ROOT}' )" in init
        # project files are named from the project root, which the source path holds, and
        # a file that the run writes lies beside its deck
        for name in re.findall(r"^\.include (\S+)", deck.read_text(), re.MULTILINE)[2:]:
            assert not Path(name).is_absolute()
            assert (segments.ROOT / name).is_file() or (deck.parent / name).is_file()


def test_bias_deck_prints_the_levels_it_solves():
    text = (segments.BENCHES / "bias_op.sp").read_text()
    probes = re.findall(r'^echo "(\S+) = \$&v\((\S+)\)"', text, re.MULTILINE)
    assert len(probes) == 24
    assert all(name == node for name, node in probes)


def test_run_outside_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        segments.write_deck(tmp_path, "wake.sp")


def test_parallel_count_is_read_from_the_command_line():
    assert segments.parse_parallel(["channel", "--parallel", "3"]) == ("channel", 3)
    assert segments.parse_parallel(["wake"]) == ("wake", 1)


@pytest.mark.parametrize("argv", [["channel", "--parallel"], ["channel", "--parallel", "0"],
                                  ["channel", "--parallel", "two"], ["channel", "-j", "2"], []])
def test_garbled_parallel_count_fails(argv):
    with pytest.raises(MeasurementError):
        segments.parse_parallel(argv)


def test_no_runs_side_by_side_fails():
    with pytest.raises(MeasurementError):
        segments.simulate_all([], 0)
