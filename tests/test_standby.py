import json
import os

import pytest

from sacram_tools import flips, standby
from sacram_tools.waves import Waves, WaveError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def windows():
    with open(case("supply.json")) as handle:
        return json.load(handle)["windows"]


def measure(name):
    return standby.measure(Waves.read(case(name)), windows(), 1.0)


def test_settled_currents_over_whole_cycles():
    # 2 uA from vdd with 10 fC at each of the four edges of 160 ns, 0.5 uA from vret, 0.3 uA through the off switch
    figures = measure("supply_settled.txt")
    assert figures["macro_ua"] == pytest.approx(2.0 + 0.25 + 0.5, abs=1e-6)
    assert figures["array_ua"] == pytest.approx(0.3 + 0.5, abs=1e-6)
    assert figures["macro_stopped_ua"] == pytest.approx(2.0 + 0.5, abs=1e-6)
    assert figures["vdda_mv"] == pytest.approx(700.0, abs=1e-6)
    assert figures["vdda_stopped_mv"] == pytest.approx(700.0, abs=1e-6)
    assert figures["stopped_window_ns"] == pytest.approx(200.0)


def test_rising_current_is_not_settled():
    with pytest.raises(WaveError, match="not settled"):
        measure("supply_rising.txt")


def test_falling_current_is_not_settled():
    with pytest.raises(WaveError, match="not settled"):
        measure("supply_falling.txt")


def test_vdda_off_vret_in_a_window_fails():
    with pytest.raises(WaveError, match="from vret"):
        measure("supply_vdda_high.txt")


def test_clock_edge_in_the_stopped_window_fails():
    with pytest.raises(WaveError, match="held low"):
        measure("supply_clock_in_stop.txt")


def test_clock_edges_must_fill_the_running_window():
    data = windows()
    data["running"]["cycles"] = 2
    with pytest.raises(WaveError, match="clock edges"):
        standby.measure(Waves.read(case("supply_settled.txt")), data, 1.0)


def test_odd_cycle_count_cannot_be_halved():
    data = windows()
    data["running"] = {"from_ns": 100.0, "to_ns": 220.0, "cycles": 3}
    with pytest.raises(WaveError, match="halves"):
        standby.measure(Waves.read(case("supply_settled.txt")), data, 1.0)


def test_ready_up_in_retention_fails():
    with pytest.raises(WaveError, match="ready"):
        measure("supply_ready_up.txt")


def test_missing_switch_current_fails():
    with pytest.raises(WaveError):
        measure("supply_no_switch.txt")


def test_window_outside_the_table_fails():
    data = windows()
    data["stopped"] = {"from_ns": 500.0, "to_ns": 700.0}
    with pytest.raises(WaveError):
        standby.measure(Waves.read(case("supply_settled.txt")), data, 1.0)


def test_ready_must_stand_before_entry_and_after_wake():
    waves = Waves.read(case("supply_settled.txt"))
    flips.check_ready(waves, [60.0, 580.0], 1.0)
    with pytest.raises(WaveError):
        flips.check_ready(waves, [200.0], 1.0)


def states_run():
    """Arguments of flips.main for the two-state case, after its expectations."""
    return ["--waves", case("cells_states.txt"), "--supply", case("supply_states.txt"), "--vdd", "1.0"]


def figures_of(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_main_prints_each_state_and_the_worst(capsys):
    code = flips.main([case("supply_states.json")] + states_run())
    figures = figures_of(capsys.readouterr().out)
    assert code == 0
    assert figures["macro_ua_low"] == pytest.approx(2.75)
    assert figures["macro_stopped_ua_low"] == pytest.approx(2.5)
    assert figures["vddp_mv_low"] == pytest.approx(1.0)
    # a5 and d0 deliver 3 and 1 uA in the high state, which vdd and vret never see
    assert figures["pins_ua_high"] == pytest.approx(4.0)
    assert figures["macro_ua_high"] == pytest.approx(6.75)
    assert figures["macro_stopped_ua_high"] == pytest.approx(6.5)
    assert figures["vddp_mv_high"] == pytest.approx(350.0)
    assert figures["macro_ua"] == pytest.approx(6.75)
    assert figures["macro_stopped_ua"] == pytest.approx(6.5)
    assert figures["array_ua"] == pytest.approx(0.8)


def test_pin_that_takes_current_back_counts_as_zero(capsys):
    # a0 takes 1 nA back in the low state, at 0 V
    flips.main([case("supply_states.json")] + states_run())
    figures = figures_of(capsys.readouterr().out)
    assert figures["pins_ua_low"] == 0.0
    assert figures["macro_ua_low"] == pytest.approx(2.75, abs=1e-9)


def test_cells_are_read_at_the_end_of_each_state(capsys):
    # c2 is intact at the end of the low state and has flipped by the end of the high one
    flips.main([case("supply_states.json")] + states_run())
    figures = figures_of(capsys.readouterr().out)
    assert figures["flipped_cells_low"] == 0
    assert figures["flipped_cells_high"] == 1
    assert figures["flipped_cells"] == 1
    assert figures["checked_cells"] == 2


def rewritten(tmp_path, change):
    with open(case("supply_states.json")) as handle:
        expectations = json.load(handle)
    change(expectations)
    path = tmp_path / "retention.json"
    path.write_text(json.dumps(expectations))
    return str(path)


def test_pin_away_from_its_state_fails(tmp_path, capsys):
    def claim_low(expectations):
        expectations["states"][1]["pins"]["a3"] = 0
    code = flips.main([rewritten(tmp_path, claim_low)] + states_run())
    captured = capsys.readouterr()
    assert code != 0
    assert "a3" in captured.err and "macro_ua" not in captured.out


def test_expectations_without_states_fail(tmp_path, capsys):
    def drop(expectations):
        del expectations["states"]
    code = flips.main([rewritten(tmp_path, drop)] + states_run())
    assert code != 0
    assert "pin states" in capsys.readouterr().err


def test_missing_pin_source_fails():
    waves = Waves.read(case("supply_settled.txt"))
    with open(case("supply_states.json")) as handle:
        state = json.load(handle)["states"][0]
    with pytest.raises(WaveError):
        standby.measure(waves, state["windows"], 1.0, flips.PIN_SOURCES)


def test_main_fails_on_garbled_supply(capsys):
    code = flips.main([case("supply_states.json"), "--waves", case("cells_states.txt"),
                       "--supply", case("q_garbled.txt"), "--vdd", "1.0"])
    assert code != 0
    assert "macro_ua" not in capsys.readouterr().out


def test_small_drift_passes_with_its_sign():
    # 2.50 uA in the first half of the running window and 2.54 uA in the second, then the reverse
    rising = measure("supply_creep_up.txt")
    falling = measure("supply_creep_down.txt")
    assert rising["macro_drift_pct"] == pytest.approx(100 * 0.04 / 2.52, abs=0.01)
    assert falling["macro_drift_pct"] == pytest.approx(-100 * 0.04 / 2.52, abs=0.01)
    assert rising["macro_ua"] == pytest.approx(2.52, abs=1e-3)
    assert falling["macro_ua"] == pytest.approx(2.52, abs=1e-3)


def test_window_without_its_end_fails():
    data = windows()
    del data["stopped"]["to_ns"]
    with pytest.raises(WaveError):
        standby.measure(Waves.read(case("supply_settled.txt")), data, 1.0)


def test_ripple_of_the_trapezoidal_rule_averages_out(tmp_path):
    # 0.17 uA drawn, with +-5 uA alternating at every 2 ns point, as with the clock stopped
    table = tmp_path / "ripple.txt"
    lines = [" time i(vdd) i(vret)"]
    for index in range(301):
        lines.append(f" {index * 2e-9:.6e} {-(0.17e-6 + 5e-6 * (-1) ** index):.6e} 0")
    table.write_text("\n".join(lines) + "\n")
    window = {"from_ns": 101.0, "to_ns": 499.0}
    mean, drift = standby.settled_current(Waves.read(str(table)), window, ["i(vdd)", "i(vret)"])
    assert mean == pytest.approx(0.17e-6, rel=1e-6)
    assert drift == pytest.approx(0.0, abs=1e-6)
