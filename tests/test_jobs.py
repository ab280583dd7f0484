import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "jobs")


def jobs(meminfo, cores, cgroup="cgroup_v1_none"):
    environment = dict(os.environ, JOBS_MEMINFO=os.path.join(CASES, meminfo),
                       JOBS_CGROUP=os.path.join(CASES, cgroup), JOBS_CORES=str(cores))
    return subprocess.run(["bash", os.path.join(ROOT, "scripts", "jobs.sh")], env=environment,
                          capture_output=True, text=True)


def count(meminfo, cores, cgroup="cgroup_v1_none"):
    result = jobs(meminfo, cores, cgroup)
    assert result.returncode == 0, result.stderr
    return int(result.stdout)


def test_two_cores_with_plenty_of_memory_give_two():
    assert count("meminfo_24g.txt", 2) == 2


def test_memory_sets_the_count_on_eight_cores():
    # 10 GB holds two runs of 3.5 GB, less the one kept spare
    assert count("meminfo_10g.txt", 8) == 1
    # 24 GB holds seven, less the spare
    assert count("meminfo_24g.txt", 8) == 6


def test_count_is_the_smaller_in_both_orders():
    assert count("meminfo_24g.txt", 3) == 3
    assert count("meminfo_24g.txt", 7) == 6


def test_cgroup_limit_caps_the_memory():
    # 8 GiB limit with 1 GiB in use leaves 7 GiB: two runs, less the spare
    assert count("meminfo_24g.txt", 8, "cgroup_v2_8g") == 1


def test_one_core_gives_one():
    assert count("meminfo_24g.txt", 1) == 1


@pytest.mark.parametrize("meminfo", ["meminfo_no_available.txt", "meminfo_garbled.txt", "absent.txt"])
def test_missing_or_garbled_meminfo_fails(meminfo):
    result = jobs(meminfo, 2)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "jobs:" in result.stderr


def test_garbled_cgroup_fails():
    assert jobs("meminfo_24g.txt", 2, "cgroup_garbled").returncode != 0


@pytest.mark.parametrize("cores", ["0", "two", "-2"])
def test_garbled_core_count_fails(cores):
    assert jobs("meminfo_24g.txt", cores).returncode != 0


def test_taskset_limits_the_cores():
    if subprocess.run(["bash", "-c", "command -v taskset"], capture_output=True).returncode:
        pytest.fail("taskset is missing")
    environment = dict(os.environ, JOBS_MEMINFO=os.path.join(CASES, "meminfo_24g.txt"),
                       JOBS_CGROUP=os.path.join(CASES, "cgroup_v1_none"))
    environment.pop("JOBS_CORES", None)
    first = sorted(os.sched_getaffinity(0))[0]
    result = subprocess.run(["taskset", "-c", str(first), "bash", os.path.join(ROOT, "scripts", "jobs.sh")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert int(result.stdout) == 1
