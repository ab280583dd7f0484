import os
import subprocess
import sys
import tomllib

import pytest

from sacram_tools import setup_hold

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join(os.path.dirname(__file__), "cases", "setup_hold_log.txt")


def case_lines():
    with open(CASE) as handle:
        return handle.readlines()


def test_worst_of_each_pin():
    worst = setup_hold.worst_by_pin(*setup_hold.parse(case_lines()))
    assert worst[("setup", "a")] == pytest.approx(351.5625e-12, abs=1e-15)
    assert worst[("hold", "a")] == pytest.approx(-125e-12, abs=1e-15)
    assert worst[("setup", "cen")] == pytest.approx(617.1875e-12, abs=1e-15)
    assert ("hold", "cen") not in worst


def test_main_prints_worst(capsys):
    assert setup_hold.main(["--log", CASE]) == 0
    out = capsys.readouterr().out
    assert "setup_a_worst_ps = 351.6" in out
    assert "hold_a_worst_ps = -125.0" in out


def test_missing_step_fails():
    lines = [line for line in case_lines() if "3.59375E-10" not in line]
    with pytest.raises(setup_hold.SearchError):
        setup_hold.worst_by_pin(*setup_hold.parse(lines))


def test_step_off_the_middle_fails():
    lines = [line.replace("3.59375E-10", "3.69375E-10") for line in case_lines()]
    with pytest.raises(setup_hold.SearchError):
        setup_hold.worst_by_pin(*setup_hold.parse(lines))


def test_passing_failing_end_fails():
    lines = [line.replace("step setup_a5_1 fail -1E-09 0", "step setup_a5_1 fail -1E-09 1") for line in case_lines()]
    with pytest.raises(setup_hold.SearchError, match="failing end"):
        setup_hold.worst_by_pin(*setup_hold.parse(lines))


def test_figure_that_disagrees_fails():
    lines = [line.replace("setup_a5_1_ps = 203.125", "setup_a5_1_ps = 406.25") for line in case_lines()]
    with pytest.raises(setup_hold.SearchError, match="printed"):
        setup_hold.worst_by_pin(*setup_hold.parse(lines))


def test_empty_or_missing_log_fails(tmp_path):
    empty = tmp_path / "run.log"
    empty.write_text("Note: nothing here\n")
    assert setup_hold.main(["--log", str(empty)]) == 2
    assert setup_hold.main(["--log", str(tmp_path / "absent.log")]) == 2


@pytest.mark.parametrize("deck", ["setup_hold.sp", "setup_hold_pd.sp"])
def test_committed_deck_is_current(tmp_path, deck):
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "gen_setup_hold.py"), str(tmp_path)], check=True)
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        assert (tmp_path / deck).read_text() == handle.read()


def test_may_fail_lists_every_expected_measure():
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import gen_setup_hold
    with open(os.path.join(ROOT, "benches", "characterize.toml"), "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    assert sorted(benches["setup_hold"]["may_fail"]) == sorted(gen_setup_hold.may_fail())
    assert sorted(benches["setup_hold_pd"]["may_fail"]) == sorted(gen_setup_hold.may_fail(gen_setup_hold.pd_searches()))


def test_swapped_ends_fail():
    lines = [line.replace("step hold_a3_1 pass 3E-09", "step hold_a3_1 pass -3E-09") for line in case_lines()]
    with pytest.raises(setup_hold.SearchError, match="passing end"):
        setup_hold.worst_by_pin(*setup_hold.parse(lines))


def test_steps_above_ten_ns_read_at_print_precision():
    # A pd search at ss_cold: ends 18 and -1 ns, each step printed with six significant digits.
    values = [8.5, 13.25, 15.625, 16.8125, 17.40625, 17.703125, 17.8515625, 17.77734375, 17.814453125]
    verdicts = [0, 0, 0, 0, 0, 0, 1, 0, 0]
    lines = ["step setup_pd_1 pass 1.8e-08 1 1e-08\n", "step setup_pd_1 fail -1e-09 0 0\n"]
    lines += [f"step setup_pd_1 step {v * 1e-9:.5e} {d} 1e-08\n" for v, d in zip(values, verdicts)]
    lines.append("setup_pd_1_ps = 17851.6\n")
    worst = setup_hold.worst_by_pin(*setup_hold.parse(lines))
    assert worst[("setup", "pd")] == pytest.approx(17.8516e-9, abs=1e-13)


def test_step_off_the_middle_above_ten_ns_fails():
    lines = ["step setup_pd_1 pass 1.8e-08 1 1e-08\n", "step setup_pd_1 fail -1e-09 0 0\n",
             "step setup_pd_1 step 8.6e-09 0 0\n"] + ["step setup_pd_1 step 1e-08 0 0\n"] * 8
    with pytest.raises(setup_hold.SearchError, match="middle"):
        setup_hold.worst_by_pin(*setup_hold.parse(lines))
