import pytest

from brenka.char import session
from brenka.char.spice import CharError

RC = """* rc node for the session tests
v1 in 0 pwl(0 0 1n 0)
r1 in n 1k
c1 n 0 {cap}
.end
"""
STEP = [(0.0, 0.0), (0.1e-9, 1.0)]


def circuit(tmp_path, cap, name):
    return session.Circuit(tmp_path / name, RC.replace("rc node", f"rc node {name}").format(cap=cap))


@pytest.mark.parametrize("cap, settled", [("0.1p", True), ("2p", False)])
def test_priming_run_whose_nodes_still_move_fails(tmp_path, cap, settled):
    with circuit(tmp_path, cap, f"prime{cap}") as rc:
        if settled:
            nodes = rc.settled_nodes({"v1": STEP}, 10e-12, [3e-9], 0.5e-9, 0.01)
            assert nodes["n"] == pytest.approx(1.0, abs=0.01)
        else:
            with pytest.raises(CharError, match="still moving after 3 ns: n"):
                rc.settled_nodes({"v1": STEP}, 10e-12, [3e-9], 0.5e-9, 0.01)


# A time constant of 1 ns moves the node by more than 1% in the last 0.5 ns at 3 ns, and by less at 6 ns
def test_priming_run_goes_on_to_its_next_stop_while_nodes_move(tmp_path):
    with circuit(tmp_path, "1p", "longer") as rc:
        with pytest.raises(CharError, match="still moving"):
            rc.settled_nodes({"v1": STEP}, 10e-12, [3e-9], 0.5e-9, 0.01)
        nodes = rc.settled_nodes({"v1": STEP}, 10e-12, [3e-9, 6e-9], 0.5e-9, 0.01)
        assert nodes["n"] == pytest.approx(1.0, abs=0.01)


def test_transient_stops_where_its_conditions_hold_and_the_next_runs_whole(tmp_path):
    with circuit(tmp_path, "0.1p", "stops") as rc:
        first = rc.transient({"v1": STEP}, 5e-12, 3e-9, ["v(n)"], (("v(n)", "gt", 0.5),))
        assert 0.5 < first["v(n)"][-1] < 0.6 and first["time"][-1] < 1e-9
        second = rc.transient({"v1": STEP}, 5e-12, 3e-9, ["v(n)"])
        assert second["time"][-1] == pytest.approx(3e-9)


def test_second_set_of_conditions_also_ends_the_run(tmp_path):
    with circuit(tmp_path, "0.1p", "either") as rc:
        found = rc.transient({"v1": STEP}, 5e-12, 3e-9, ["v(n)"], (("v(n)", "gt", 2.0),), (("v(n)", "gt", 0.9),))
        assert 0.9 < found["v(n)"][-1] < 0.95


def test_command_that_ngspice_refuses_fails(tmp_path):
    with circuit(tmp_path, "0.1p", "refused") as rc:
        with pytest.raises(CharError, match="no such device"):
            rc.alter("c9", 1e-12)


def test_missing_vector_fails(tmp_path):
    with circuit(tmp_path, "0.1p", "missing") as rc:
        with pytest.raises(CharError, match="no real vector v\\(m\\)"):
            rc.transient({"v1": STEP}, 5e-12, 1e-9, ["v(m)"])


@pytest.mark.parametrize("condition, met", [(("v(n)", "gt", 0.49), True), (("v(n)", "gt", 0.51), False),
                                            (("v(n)", "lt", 0.51), True), (("v(n)", "lt", 0.49), False)])
def test_condition_on_the_last_value_just_inside_or_past(condition, met):
    assert session.holds({"v(n)": [0.9, 0.5]}, condition) is met
