import numpy as np
import pytest

from coptiq import stress
from coptiq.measure import MeasurementError

CELLS = """\
.subckt pair a b vdd vss

* FIRST STAGE
xn a b vss vss sg13_lv_nmos w=1u l=0.13u $ 1 um
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* a label that is not in capitals
xp a b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SECOND STAGE
xc a mid cap_cmim w=2u l=2u
xw mid vdd vss isolbox w=5u l=5u
cwire mid vss 1f $ wire
.ends pair
"""

DECK = """\
title line
xone in out vdd vss pair
xother in out vdd vss other
.end
"""


def listed():
    groups = {"pair": {"xn": "first_stage", "xp": "first_stage", "xc": "second_stage", "xw": "second_stage"}}
    return stress.devices(DECK, CELLS, groups, cells=("pair",))


# NETLIST
def test_subcircuits_reads_devices_and_groups():
    ports, members = stress.subcircuits(CELLS)["pair"]
    assert ports == ["a", "b", "vdd", "vss"]
    assert [(device.name, device.kind, device.group) for device in members] == [
        ("xn", "sg13_lv_nmos", "first_stage"), ("xp", "sg13_lv_pmos", "first_stage"),
        ("xc", "cap_cmim", "second_stage"), ("xw", "isolbox", "second_stage")]
    assert members[0].nodes == {"d": "a", "g": "b", "s": "vss", "b": "vss"}


def test_devices_reject_a_kind_they_cannot_read():
    cells = CELLS.replace("cwire mid vss 1f $ wire", "xr mid vss rppd w=0.5u l=10u")
    with pytest.raises(MeasurementError):
        stress.devices(DECK, cells, {}, cells=("pair",))


def test_subcircuits_rejects_a_short_device():
    with pytest.raises(MeasurementError):
        stress.subcircuits(".subckt bad a\nxn a a sg13_lv_nmos w=1u\n.ends bad\n")


def test_subcircuits_rejects_a_missing_ends():
    with pytest.raises(MeasurementError):
        stress.subcircuits(".subckt bad a\n")


def test_devices_map_ports_and_inner_nodes():
    devices = {device.name: device for device in listed()}
    assert set(devices) == {"xone.xn", "xone.xp", "xone.xc", "xone.xw"}
    assert devices["xone.xn"].nodes == {"d": "in", "g": "out", "s": "vss", "b": "vss"}
    assert devices["xone.xc"].nodes == {"top": "in", "bottom": "xone.mid"}
    assert devices["xone.xw"].group == "pair_second_stage"


def test_devices_need_every_cell_placed():
    with pytest.raises(MeasurementError):
        stress.devices("title\n.end\n", CELLS, {}, cells=("pair",))


def test_every_held_device_of_the_project_has_a_group():
    groups = stress.labels()
    named = {f"{cell}_{group}" for cell, members in groups.items() for group in members.values()}
    assert set(stress.HELD) <= named
    assert all(groups[cell].values() for cell in stress.CELLS)
    assert "" not in {group for members in groups.values() for group in members.values()}


# TERMINAL VOLTAGES
def test_gate_to_bulk_of_an_inverted_channel_is_taken_to_the_channel():
    voltages = {"g": np.array([1.9, 0.5]), "s": np.array([0.8, 0.8]), "d": np.array([0.8, 0.9]),
                "b": np.array([0.0, 0.0])}
    across = stress.pair_voltage("sg13_lv_nmos", "g", "b", voltages)
    np.testing.assert_allclose(across, [1.1, 0.5])


def test_gate_to_bulk_of_a_pmos():
    voltages = {"g": np.array([0.0, 1.3]), "s": np.array([1.3, 1.3]), "d": np.array([1.3, 0.0]),
                "b": np.array([1.3, 1.3])}
    across = stress.pair_voltage("sg13_lv_pmos", "g", "b", voltages)
    np.testing.assert_allclose(across, [1.3, 0.0])


def test_other_pairs_are_plain_differences():
    voltages = {"d": np.array([1.4, -0.1]), "s": np.array([0.0, 1.3])}
    np.testing.assert_allclose(stress.pair_voltage("sg13_lv_nmos", "d", "s", voltages), [1.4, 1.4])


def test_longest_above():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 2.0, 2.0, 0.0, 2.0, 0.0])
    assert stress.longest_above(time, values, 1.0) == pytest.approx(2.0)
    assert stress.longest_above(time, values, 3.0) == 0.0
    assert stress.longest_above(time, np.full(6, 2.0), 1.0) == pytest.approx(5.0)


def columns(top):
    time = np.linspace(0.0, 10e-9, 11)
    return {"time": time, "v(in)": np.where(time > 7.5e-9, top, 0.5), "v(out)": np.zeros(11),
            "v(vdd)": np.full(11, 1.32), "v(vss)": np.zeros(11), "v(xone.mid)": np.full(11, 0.2)}


def test_stresses_and_figures_known_answer():
    worst = {item.device: item for item in stress.stresses(columns(1.40), listed(), start=6e-9)}
    assert worst["xone.xn"].volts == pytest.approx(1.40)
    assert worst["xone.xn"].time == pytest.approx(8e-9)
    assert worst["xone.xp"].volts == pytest.approx(1.40)
    assert worst["xone.xc"].volts == pytest.approx(1.20)
    assert worst["xone.xw"].volts == pytest.approx(1.32)
    figures = stress.figures(list(worst.values()), held=("pair_first_stage",))
    assert figures["sampler_stress_max_v"] == pytest.approx(1.40)
    assert figures["devices_over_limit"] == 2
    assert figures["stress_mim_max_v"] == pytest.approx(1.20)
    assert figures["stress_pair_second_stage_v"] == pytest.approx(1.32)
    assert figures["longest_10mv_over_ps"] == pytest.approx(2000 + 1000 * 0.07 / 0.9)


def test_stresses_fail_on_a_missing_node():
    waves = columns(1.0)
    del waves["v(xone.mid)"]
    with pytest.raises(MeasurementError):
        stress.stresses(waves, listed(), start=6e-9)


def test_stresses_fail_on_a_short_run():
    with pytest.raises(MeasurementError):
        stress.stresses(columns(1.0), listed(), start=20e-9)


def test_figures_fail_without_a_held_group():
    worst = stress.stresses(columns(1.0), listed(), start=6e-9)
    with pytest.raises(MeasurementError):
        stress.figures(worst, held=("pair_first_stage", "pair_third_stage"))


def test_main_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stress.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_fails_on_an_empty_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main() == 1
