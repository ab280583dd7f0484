import os
import subprocess
import sys

import numpy as np
import pytest

from sacram_tools import snm

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(__file__))


def step_curves(trip_q, trip_qb, supply=1.0, points=4001):
    """Near-ideal inverters: qb switches at q = trip_q, q switches at qb = trip_qb."""
    sweep = np.linspace(0.0, supply, points)
    qb_out = supply * 0.5 * (1.0 - np.tanh((sweep - trip_q) / 0.0004))
    q_out = supply * 0.5 * (1.0 - np.tanh((sweep - trip_qb) / 0.0004))
    return sweep, qb_out, q_out, sweep


def write_wrdata(path, curves):
    q_in, qb_out, q_out, qb_in = curves
    # each vector beside its own sweep, as ngspice writes it
    columns = [q_in, q_in, q_in, qb_out, qb_in, q_out, qb_in, qb_in]
    np.savetxt(path, np.column_stack(columns))


def printed_mv(text, name):
    for line in text.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            return float(value)
    raise AssertionError(f"{name} not printed")


def test_symmetric_steps_give_half_supply():
    low, high = snm.lobes(*step_curves(0.5, 0.5))
    assert low == pytest.approx(0.5, abs=0.005)
    assert high == pytest.approx(0.5, abs=0.005)


def test_low_trip_shrinks_the_q0_lobe():
    low, high = snm.lobes(*step_curves(0.3, 0.5))
    assert low == pytest.approx(0.3, abs=0.005)
    assert high == pytest.approx(0.5, abs=0.005)


def test_worst_lobe_in_both_orders():
    assert snm.snm(*step_curves(0.3, 0.5)) == pytest.approx(0.3, abs=0.005)
    assert snm.snm(*step_curves(0.7, 0.5)) == pytest.approx(0.3, abs=0.005)
    low, high = snm.lobes(*step_curves(0.7, 0.5))
    assert high < low


def test_scaled_supply():
    assert snm.snm(*step_curves(0.35, 0.35, supply=0.7)) == pytest.approx(0.35, abs=0.005)


def test_monostable_cell_is_negative():
    # both inverters switch at 0.2 V on a 1 V supply, one lobe vanishes
    curves = step_curves(0.2, 0.8)
    assert snm.snm(*curves) < 0.25


def test_file_round_trip(tmp_path, capsys):
    path = tmp_path / "butterfly.txt"
    write_wrdata(path, step_curves(0.3, 0.5))
    assert snm.main(["snm", str(path)]) == 0
    printed = capsys.readouterr().out
    assert printed_mv(printed, "snm_mv") == pytest.approx(300, abs=5)
    assert printed_mv(printed, "snm_q0_mv") == pytest.approx(300, abs=5)
    assert printed_mv(printed, "snm_q1_mv") == pytest.approx(500, abs=5)


def test_environment_folder(tmp_path):
    write_wrdata(tmp_path / "butterfly.txt", step_curves(0.5, 0.4))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "sacram_tools.snm"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert printed_mv(result.stdout, "snm_mv") == pytest.approx(400, abs=5)


def test_missing_file_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "sacram_tools.snm"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        snm.read_curves(os.path.join(CASES, "butterfly_garbled.txt"))


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "butterfly.txt"
    np.savetxt(path, np.zeros((50, 4)))
    with pytest.raises(ValueError):
        snm.read_curves(path)
