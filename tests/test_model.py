import os
import shutil

import pytest

from model import equations, stages
from model.runner import Bench, RunError, parse_figures

CASES = os.path.join(os.path.dirname(__file__), "cases")


class FakeBench(Bench):
    """Copies a prepared output in place of running ngspice."""

    def __init__(self, folder, outputs=None, figures=None, vdd=1.0):
        super().__init__(os.getcwd(), str(folder), "header.spice", "cells.spice", vdd)
        self.outputs = outputs or {}
        self.figures = figures or {}

    def run_file(self, name, values=None, outputs=()):
        for output in outputs:
            source = self.outputs.get(output)
            if source is None:
                raise RunError(f"{name}: no {output} written")
            shutil.copy(os.path.join(CASES, source), self.output(output))
        return dict(self.figures.get(name, {}))


# EQUATIONS

def test_replica_delay_is_c_times_swing_over_current():
    # 30 fF through 0.3 V at 60 uA is 0.15 ns
    assert equations.replica_delay_ns(30.0, 0.3, 60.0) == pytest.approx(0.15)
    assert equations.replica_delay_ns(30.0, 0.3, 30.0) == pytest.approx(0.30)
    # swapping current and capacitance gives a different answer
    assert equations.replica_delay_ns(60.0, 0.3, 30.0) == pytest.approx(0.60)


def test_replica_delay_refuses_nonphysical_inputs():
    with pytest.raises(ValueError):
        equations.replica_delay_ns(30.0, -0.1, 60.0)
    with pytest.raises(ValueError):
        equations.replica_delay_ns(30.0, 0.3, 0.0)


def test_bitline_split_is_cell_current_over_bitline_capacitance():
    # 10 uA into 50 fF for 0.25 ns is 50 mV
    assert equations.bitline_split_v(10.0, 50.0, 0.25) == pytest.approx(0.05)
    assert equations.bitline_split_v(10.0, 25.0, 0.25) == pytest.approx(0.10)
    assert equations.bitline_split_v(20.0, 50.0, 0.25) == pytest.approx(0.10)


def test_bitline_split_refuses_nonphysical_inputs():
    with pytest.raises(ValueError):
        equations.bitline_split_v(10.0, 0.0, 0.25)
    with pytest.raises(ValueError):
        equations.bitline_split_v(10.0, 50.0, -0.1)


def test_access_is_the_sum_of_stages():
    stages = {"wordline_ns": 3.0, "replica_ns": 0.5, "inverter_ns": 0.25, "sense_ns": 5.0}
    assert equations.access_ns(stages) == pytest.approx(8.75)


def test_access_refuses_missing_or_negative_stage():
    with pytest.raises(ValueError):
        equations.access_ns({"wordline_ns": 3.0, "replica_ns": None})
    with pytest.raises(ValueError):
        equations.access_ns({"wordline_ns": 3.0, "replica_ns": -0.5})
    with pytest.raises(ValueError):
        equations.access_ns({"wordline_ns": float("nan")})


def test_error_is_relative_to_the_transistors_in_both_orders():
    assert equations.error_pct(9.0, 10.0) == pytest.approx(10.0)
    assert equations.error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert equations.error_pct(10.0, 9.0) == pytest.approx(100 / 9)
    with pytest.raises(ValueError):
        equations.error_pct(10.0, 0.0)


# RUN OUTPUTS

def test_figures_are_read_from_name_number_lines():
    text = "replica_trip_v = 0.7174\nnoise line\nreplica_ua =  62.59\nbad = x\n"
    assert parse_figures(text) == {"replica_trip_v": 0.7174, "replica_ua": 62.59}


def test_wordline_stage_from_known_edges(tmp_path):
    bench = FakeBench(tmp_path, {"wordline.txt": "model_wordline.txt"})
    figures = stages.wordline(bench)
    # clk at 50% at 40.075 ns, rrwl at 90% at 43.135 ns, rwl0 at 50% at 43.2 ns, sae_rep at 50% at 43.575 ns
    assert figures["wordline_ns"] == pytest.approx(3.06, abs=1e-3)
    assert figures["rwl_ns"] == pytest.approx(3.125, abs=1e-3)
    assert figures["replica_check_ns"] == pytest.approx(0.44, abs=1e-3)
    assert figures["sae_rise_ns"] == pytest.approx(0.12, abs=1e-3)


def ramp(time_ns, start_ns, rise_ns):
    return min(max((time_ns - start_ns) / rise_ns, 0.0), 1.0)


def write_wordline(path, sae_start_ns):
    """clk rises at 40 ns, rrwl 43.0 to 43.3 ns, rwl0 43.1 to 43.4 ns, sae_rep over 0.2 ns."""
    lines = [" time v(clk) v(rrwl) v(rwl0) v(sae_rep)"]
    for step in range(1041):
        now = step * 0.05
        values = (ramp(now, 40.0, 0.15), ramp(now, 43.0, 0.3), ramp(now, 43.1, 0.3),
                  ramp(now, sae_start_ns, 0.2))
        lines.append(f" {now * 1e-9:.8e} " + " ".join(f"{value:.4f}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def test_early_replica_gives_a_negative_check(tmp_path):
    # rrwl reaches 90% at 43.27 ns and sae_rep crosses 50% at 42.9 ns, before rrwl is even at 50%
    write_wordline(tmp_path / "early.txt", 42.8)
    bench = FakeBench(tmp_path, {"wordline.txt": str(tmp_path / "early.txt")})
    figures = stages.wordline(bench)
    assert figures["wordline_ns"] == pytest.approx(3.195, abs=1e-3)
    assert figures["replica_check_ns"] == pytest.approx(-0.37, abs=1e-3)
    assert figures["sae_rise_ns"] == pytest.approx(0.16, abs=1e-3)


def test_replica_that_never_fires_fails(tmp_path):
    write_wordline(tmp_path / "late.txt", 60.0)
    bench = FakeBench(tmp_path, {"wordline.txt": str(tmp_path / "late.txt")})
    with pytest.raises(RunError):
        stages.wordline(bench)


def test_garbled_wordline_output_fails(tmp_path):
    bench = FakeBench(tmp_path, {"wordline.txt": "model_wordline_garbled.txt"})
    with pytest.raises(RunError):
        stages.wordline(bench)


def test_missing_wordline_output_fails(tmp_path):
    with pytest.raises(RunError):
        stages.wordline(FakeBench(tmp_path))


def test_replica_stage_from_known_slope(tmp_path):
    # 10 uA moves the bitline at 0.4 V/ns, so it carries 25 fF; 0.3 V at 60 uA is then 0.125 ns.
    # The real-slope bitline reaches 0.7 V at 2.375 ns and sae_rep crosses 0.5 V at 2.45 ns.
    bench = FakeBench(tmp_path, {"replica_cap.txt": "model_replica_cap.txt"},
                      {"replica_dc": {"replica_trip_v": 0.7, "replica_ua": 60.0}})
    figures = stages.replica(bench)
    assert figures["replica_ff"] == pytest.approx(25.0, rel=1e-3)
    assert figures["replica_swing_v"] == pytest.approx(0.3)
    assert figures["replica_ns"] == pytest.approx(0.125, rel=1e-3)
    assert figures["inverter_ns"] == pytest.approx(0.075, abs=2e-3)


def test_replica_without_printed_figures_fails(tmp_path):
    bench = FakeBench(tmp_path, {"replica_cap.txt": "model_replica_cap.txt"},
                      {"replica_dc": {"replica_ua": 60.0}})
    with pytest.raises(RunError):
        stages.replica(bench)


def test_replica_trip_outside_the_supply_fails(tmp_path):
    bench = FakeBench(tmp_path, {"replica_cap.txt": "model_replica_cap.txt"},
                      {"replica_dc": {"replica_trip_v": -1.0, "replica_ua": 60.0}})
    with pytest.raises(RunError):
        stages.replica(bench)


def write_bitline(path, slope_v_ns):
    lines = [" time v(rbl0) v(rblb0)"]
    for step in range(1201):
        now = step * 0.01
        level = 1.0 if now < 2.2 else 1.0 - slope_v_ns * (now - 2.2)
        lines.append(f" {now * 1e-9:.8e} {level:.5f} 1.00000")
    path.write_text("\n".join(lines) + "\n")


def test_bitline_capacitance_from_known_slope(tmp_path):
    # 10 uA at 0.25 V/ns is 40 fF; at 0.5 V/ns it is 20 fF
    write_bitline(tmp_path / "slow.txt", 0.25)
    figures = stages.bitline(FakeBench(tmp_path, {"bitline_cap.txt": str(tmp_path / "slow.txt")}), 0.7)
    assert figures["bitline_ff"] == pytest.approx(40.0, rel=1e-3)
    write_bitline(tmp_path / "fast.txt", 0.5)
    figures = stages.bitline(FakeBench(tmp_path, {"bitline_cap.txt": str(tmp_path / "fast.txt")}), 0.7)
    assert figures["bitline_ff"] == pytest.approx(20.0, rel=1e-3)


def test_bitline_that_never_reaches_the_trip_point_fails(tmp_path):
    write_bitline(tmp_path / "flat.txt", 0.01)
    with pytest.raises(RunError):
        stages.bitline(FakeBench(tmp_path, {"bitline_cap.txt": str(tmp_path / "flat.txt")}), 0.7)
    with pytest.raises(RunError):
        stages.bitline(FakeBench(tmp_path), 0.7)


def test_cell_current_needs_the_cell_to_hold_zero(tmp_path):
    held = {"cell_ua": 10.4, "cell_q_v": 0.0, "cell_qb_v": 1.0}
    assert stages.cell_current(FakeBench(tmp_path, figures={"cell_current": held})) == {"cell_ua": 10.4}
    flipped = dict(held, cell_q_v=1.0, cell_qb_v=0.0)
    with pytest.raises(RunError):
        stages.cell_current(FakeBench(tmp_path, figures={"cell_current": flipped}))
    with pytest.raises(RunError):
        stages.cell_current(FakeBench(tmp_path, figures={"cell_current": {"cell_ua": 10.4}}))


def test_deck_with_an_unfilled_value_is_refused(tmp_path):
    bench = Bench(str(tmp_path), str(tmp_path), "h.spice", "c.spice", 1.0)
    with pytest.raises(RunError):
        bench.compose("title\n.param split = @SPLIT@\n")
    text = bench.compose("title\ndc v 0 @VDD@ 0.01\n")
    assert text.splitlines()[:3] == ["title", ".include h.spice", ".include c.spice"]
    assert "dc v 0 1 0.01" in text


def test_root_includes_are_inlined(tmp_path):
    (tmp_path / "inner.spice").write_text("r1 a b 1k\n")
    (tmp_path / "outer.sp").write_text("title\n.include $ROOT/inner.spice\n.end\n")
    assert stages.inline(str(tmp_path / "outer.sp"), str(tmp_path)).splitlines() == ["title", "r1 a b 1k", ".end"]
    (tmp_path / "broken.sp").write_text("title\n.include $ROOT/absent.spice\n")
    with pytest.raises(RunError):
        stages.inline(str(tmp_path / "broken.sp"), str(tmp_path))
