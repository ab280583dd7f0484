import pytest

from sacram_tools import energy, stimulus
from sacram_tools.waves import Waves, WaveError

VDD = 1.1


def table(currents):
    """Piecewise-constant vdd current: one value an idle, write and read window, and 1 uA elsewhere."""
    windows = stimulus.energy().extra["windows"]
    times, values = [0.0], [-1e-6]
    for name in energy.WINDOWS:
        start, stop = windows[name]["from_ns"] * 1e-9, windows[name]["to_ns"] * 1e-9
        times += [start - 1e-12, start, stop, stop + 1e-12]
        values += [-1e-6, -currents[name], -currents[name], -1e-6]
    times.append(1.6e-6)
    values.append(-1e-6)
    order = sorted(range(len(times)), key=times.__getitem__)
    return Waves(["time", "i(vdd)"], [[times[i] for i in order], [values[i] for i in order]]), windows


def test_energy_of_each_cycle():
    waves, windows = table({"idle": 1e-6, "write": 2e-6, "read": 4e-6})
    found = energy.cycle_energies(waves, windows, VDD)
    assert found["idle"] == pytest.approx(1e-6 * 40e-9 * VDD, rel=1e-3)
    assert found["write"] == pytest.approx(2e-6 * 40e-9 * VDD, rel=1e-3)
    assert found["read"] == pytest.approx(4e-6 * 40e-9 * VDD, rel=1e-3)


def test_charge_is_drawn_when_the_source_current_is_negative():
    waves = Waves(["time", "i(vdd)"], [[0.0, 1e-6], [-2e-6, -2e-6]])
    assert energy.charge(waves, "i(vdd)", 0.0, 1e-6) == pytest.approx(2e-12)


def test_window_outside_the_table_fails():
    waves = Waves(["time", "i(vdd)"], [[0.0, 1e-7], [-1e-6, -1e-6]])
    with pytest.raises(WaveError):
        energy.cycle_energies(waves, stimulus.energy().extra["windows"], VDD)


def test_missing_window_fails():
    waves, windows = table({"idle": 1e-6, "write": 2e-6, "read": 4e-6})
    del windows["write"]
    with pytest.raises(WaveError):
        energy.cycle_energies(waves, windows, VDD)


def test_table_without_supply_current_fails(tmp_path):
    path = tmp_path / "q.txt"
    path.write_text("time v(clk) v(q0) v(q1) v(q2) v(q3)\n0 0 0 0 0 0\n1e-6 0 0 0 0 0\n")
    assert energy.main([stimulus_json(tmp_path), "--waves", str(path), "--vdd", "1.1"]) == 2


def stimulus_json(folder):
    path = folder / "energy.json"
    path.write_text(stimulus.energy().expectations())
    return str(path)
