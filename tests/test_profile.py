import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import cost_profile as cost  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "profile")


def test_rusage_of_an_access_run():
    figures = cost.read_rusage(os.path.join(CASES, "rusage_access.txt"))
    assert figures["iterations"] == 6952
    assert figures["accepted"] == 1231
    assert figures["rejected"] == 172
    assert figures["points"] == figures["accepted"] + figures["rejected"]
    assert figures["elapsed_s"] == pytest.approx(146.406)


def test_rusage_without_a_line_fails():
    with pytest.raises(cost.ProfileError, match="load_s"):
        cost.read_rusage(os.path.join(CASES, "rusage_no_load.txt"))


def test_configuration_without_the_bench_fails():
    with pytest.raises(cost.ProfileError):
        cost.replace_once('deck = "benches/pattern.sp"', 'deck = "benches/other.sp"', "x")
