"""ngspice output screening"""

from wiltune.spice import failures

SINGULAR = "stderr Warning: singular matrix:  check nodes n.x1#gp and n.x2#gp"
STARTED = "stderr Note: Starting dynamic gmin stepping"
DONE = "stderr Note: Dynamic gmin stepping completed"


def test_recovered_singular_matrix_passes():
    print("singular matrix solved by gmin stepping: no failure")
    assert failures(["stdout Doing analysis", SINGULAR, STARTED, DONE]) == []


def test_unrecovered_singular_matrix_fails():
    print("singular matrix with no completed stepping: failure")
    assert failures([SINGULAR, STARTED]) == [SINGULAR]
    assert failures([DONE, SINGULAR]) == [SINGULAR]


def test_other_errors_still_fail():
    print("an error after a recovered operating point still fails")
    bad = "stderr Error: timestep too small"
    assert failures([SINGULAR, DONE, bad]) == [bad]
    assert failures(["stderr gmin stepping failed"]) == ["stderr gmin stepping failed"]
    assert failures(["stdout error in a stdout line is not screened"]) == []


def test_failed_gmin_then_source_stepping_passes():
    print("gmin stepping failed, source stepping completed: no failure")
    lines = ["stderr Warning: True gmin stepping failed", "stderr Note: Starting source stepping",
             "stderr Note: Source stepping completed"]
    assert failures(lines) == []
    assert failures(lines[:2]) == [lines[0]]
    assert failures(lines[:2] + ["stderr Warning: source stepping failed"]) == [
        "stderr Warning: source stepping failed", lines[0]]
