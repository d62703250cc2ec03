from pathlib import Path

import numpy as np
import pytest

from brenka.catalog import CELLS
from brenka.char import measure, netlist, run, setup

VDD = 1.2


def ramp(start, stop, low, high, count=2001, length=10e-9):
    time = np.linspace(0, length, count)
    value = np.interp(time, [start, stop], [low, high])
    return time, value


# CROSSINGS AND EDGES
def test_crossing_interpolates_a_rising_ramp():
    time, value = ramp(1e-9, 2e-9, 0, VDD)
    assert measure.crossing(time, value, 0.6, True, 0) == pytest.approx(1.5e-9, rel=1e-6)


def test_crossing_in_the_wrong_direction_fails():
    time, value = ramp(1e-9, 2e-9, 0, VDD)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, value, 0.6, False, 0)


def test_crossing_outside_the_window_fails():
    time, value = ramp(1e-9, 2e-9, 0, VDD)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, value, 0.6, True, 0, before=1.4e-9)


def test_edge_gives_delay_and_slew():
    time, vin = ramp(1e-9, 2e-9, 0, VDD)
    _, vout = ramp(2e-9, 4e-9, VDD, 0)
    delay, slew = measure.edge(time, vin, vout, VDD, 0, 10e-9, True, False)
    assert delay == pytest.approx(1.5e-9, rel=1e-6)
    assert slew == pytest.approx(1.2e-9, rel=1e-6)


def test_edge_with_the_output_just_inside_its_rail_passes():
    time, vin = ramp(1e-9, 2e-9, 0, VDD)
    _, vout = ramp(2e-9, 4e-9, VDD, 0.0099 * VDD)
    measure.edge(time, vin, vout, VDD, 0, 10e-9, True, False)


def test_edge_with_the_output_just_short_of_its_rail_fails():
    time, vin = ramp(1e-9, 2e-9, 0, VDD)
    _, vout = ramp(2e-9, 4e-9, VDD, 0.0101 * VDD)
    with pytest.raises(measure.MeasureError, match="from 0 V"):
        measure.edge(time, vin, vout, VDD, 0, 10e-9, True, False)


def test_integral_of_a_constant_over_an_interpolated_window():
    time = np.linspace(0, 1e-9, 11)
    assert measure.integral(time, np.full(11, 2.0), 0.05e-9, 0.95e-9) == pytest.approx(1.8e-9)


def test_integral_outside_the_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.integral(time, np.ones(11), 0, 2e-9)


def test_internal_energy_removes_the_load_only_on_a_rising_output():
    time = np.linspace(0, 1e-9, 11)
    current = np.full(11, -1e-3)
    drawn = VDD * 1e-3 * 1e-9
    rising = measure.internal_energy(time, current, VDD, 0, 1e-9, 0, 1e-15, True)
    falling = measure.internal_energy(time, current, VDD, 0, 1e-9, 0, 1e-15, False)
    assert falling == pytest.approx(drawn)
    assert rising == pytest.approx(drawn - 1e-15 * VDD ** 2)


# NGSPICE OUTPUT
def test_read_table_of_a_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.txt", ["time", "v(a)"])


def test_read_table_with_other_columns_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(b)\n" + "\n".join(f"{i} {i}" for i in range(20)) + "\n")
    with pytest.raises(measure.MeasureError, match=r"column 2 is v\(b\), not the expected v\(a\)"):
        measure.read_table(path, ["time", "v(a)"])


def test_read_table_with_a_column_missing_at_the_end_names_it(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(a)\n" + "\n".join(f"{i} {i}" for i in range(20)) + "\n")
    with pytest.raises(measure.MeasureError, match=r"column 3 is nothing, not the expected i\(vdd\)"):
        measure.read_table(path, ["time", "v(a)", "i(vdd)"])


def test_read_table_with_garbled_rows_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(a)\n" + "\n".join(f"{i} x{i}" for i in range(20)) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time", "v(a)"])


def test_read_table_with_nan_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(a)\n" + "\n".join(f"{i} {'nan' if i == 5 else i}" for i in range(20)) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time", "v(a)"])


STATES = [{"when": "!A&Y", "levels": {"A": 0}}, {"when": "A&!Y", "levels": {"A": 1}}]


def test_leakage_log_gives_supply_and_total_power():
    log = ("i(vdd1) = -3.30849e-11\ni(vin1_a) = 1.0e-12\n"
           "i(vdd2) = -4.97051e-11\ni(vin2_a) = -2.0e-11\n")
    found = run.parse_leakage(log.replace("_a", "_A"), STATES, VDD)
    assert found["!A&Y"]["watts"] == pytest.approx(3.30849e-11 * VDD)
    assert found["A&!Y"]["supply_watts"] == pytest.approx(4.97051e-11 * VDD)
    assert found["A&!Y"]["watts"] == pytest.approx((4.97051e-11 + 2.0e-11) * VDD)


@pytest.mark.parametrize("log", [
    "i(vdd1) = -3e-11\ni(vin1_A) = 0\n",
    "i(vdd1) = -3e-11\ni(vin1_A) = 0\ni(vdd2) = garbage\ni(vin2_A) = 0\n",
    "i(vdd1) = -3e-11\ni(vin1_A) = 0\ni(vdd2) = 4e-11\ni(vin2_A) = 0\n",
    "i(vdd1) = -3e-11\ni(vdd1) = -3e-11\ni(vin1_A) = 0\ni(vdd2) = -1e-11\ni(vin2_A) = 0\n",
    "i(vdd1) = -3e-11\ni(vdd2) = -1e-11\ni(vin2_A) = 0\n",
])
def test_leakage_log_that_is_short_garbled_reversed_or_doubled_fails(log):
    with pytest.raises(run.CharError):
        run.parse_leakage(log, STATES, VDD)


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(run.CharError, match="ngspice failed"):
        run.run_ngspice(tmp_path / "bad", "* broken deck\nr1 a 0 nonsense_value_x\n.control\nop\nquit\n.endc\n.end\n")


# NETLISTS
def test_netlist_ports_in_order(tmp_path):
    path = tmp_path / "inv.spice"
    path.write_text(".subckt cell A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends cell\n")
    assert netlist.ports(path, "cell") == ["A", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("text", ["", ".subckt other A Y\nX0 Y A 0 0 m\n.ends\n",
                                  ".subckt cell A Y VDD VSS\nX0 Y A VSS VSS m\n",
                                  ".subckt cell A Y VDD VSS\nC1 A Y 1f\n.ends\n"])
def test_netlist_that_is_empty_foreign_open_or_without_devices_fails(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError):
        netlist.ports(path, "cell")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="signoff extract"):
        netlist.ports(tmp_path / "none.spice", "cell")


# LOGIC AND SIDE STATES
def test_nand2_arc_from_a_needs_b_high_and_is_negative():
    assert run.arcs_of(CELLS["brenka_nand2_1"], "A", "Y") == [({"B": 1}, "negative_unate")]


def test_function_evaluation():
    assert run.evaluate("!(A&B)", {"A": 1, "B": 1}) is False
    assert run.evaluate("!(A&B)", {"A": 0, "B": 1}) is True
    assert run.evaluate("(A1&A2)|B1", {"A1": 0, "A2": 1, "B1": 1}) is True


def table(delay):
    return [[{"delay": delay, "slew": delay / 2, "energy": delay * 3}]]


def test_worst_side_state_takes_the_larger_delay_in_either_order():
    slow, fast = table(2.0), table(1.0)
    assert run.worst([slow, fast])[0][0]["delay"] == 2.0
    assert run.worst([fast, slow])[0][0]["delay"] == 2.0
    assert run.worst([fast, slow])[0][0]["slew"] == 1.0


def test_worst_of_nothing_fails():
    with pytest.raises(run.CharError):
        run.worst([])


# CONFIGURATION
def test_configuration_reads_the_locked_corners():
    corners, spice = setup.configuration(Path(__file__).resolve().parents[1] / "signoff/brenka.toml")
    assert [(c.name, c.process, c.vdd, c.temp) for c in corners] == [("tt", "tt", 1.2, 25), ("ss", "ss", 1.08, 125)]
    assert "method=gear" in spice["options"]


def test_configuration_without_corners_fails(tmp_path):
    path = tmp_path / "none.toml"
    path.write_text('name = "x"\n')
    with pytest.raises(setup.SetupError):
        setup.configuration(path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(setup.SetupError):
        setup.configuration(tmp_path / "missing.toml")


def test_unknown_process_fails():
    with pytest.raises(setup.SetupError):
        setup.model_lines(setup.Corner("odd", "xx", 1.2, 25))


def test_every_process_corner_names_a_section_of_each_model_file():
    import re
    for process in ("tt", "ss", "ff", "sf", "fs"):
        for line in setup.model_lines(setup.Corner(process, process, 1.2, 25)):
            _, path, section = line.split()
            sections = re.findall(r"^\.lib\s+(\S+)", open(path).read(), re.IGNORECASE | re.MULTILINE)
            assert section in sections, (process, path, section)


def test_load_index_scales_with_drive_as_the_kit_does():
    assert setup.loads(1) == (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    assert setup.loads(2) == (0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6)


@pytest.mark.parametrize("drive", [0, 1.5, True, "2"])
def test_load_index_of_a_drive_that_is_no_whole_number_fails(drive):
    with pytest.raises(setup.SetupError, match="not a whole number of at least 1"):
        setup.loads(drive)


# ARC EDGES
EDGE_TIME = np.linspace(0, 2e-9, 401)


def edge_data(out_start=0.0, out_end=VDD, load=0.001):
    """One edge's waves: the input rises at RAMP_AT_NS, the output follows 0.1 ns later into load (pF)."""
    start = run.RAMP_AT_NS * 1e-9
    out = np.interp(EDGE_TIME, [start + 0.1e-9, start + 0.3e-9], [out_start, out_end])
    return {"time": EDGE_TIME, "v(in1)": np.interp(EDGE_TIME, [start, start + 0.05e-9], [0.0, VDD]),
            "v(out1)": out, "vdd1#branch": np.full_like(EDGE_TIME, -1e-6), "vin1#branch": np.zeros_like(EDGE_TIME),
            "@cload1[i]": np.gradient(out, EDGE_TIME) * load * 1e-12}


RISING_EDGE = {"input_rising": True, "output_rising": True, "slew": 0.0186}


def test_edge_figures_give_delay_and_the_charge_into_the_load():
    found = run.edge_figures(edge_data(out_end=VDD * 0.996, load=0.01), RISING_EDGE, 0.01, VDD)
    assert found["delay"] == pytest.approx(0.2e-9 - 0.025e-9, rel=1e-3)
    assert found["load_charge"] == pytest.approx(0.01e-12 * VDD * 0.996, rel=1e-3)
    assert found["window"] == pytest.approx(2e-9 - run.RAMP_AT_NS * 1e-9)
    assert found["supply"] == pytest.approx(VDD * 1e-6 * found["window"])


def test_edge_figures_add_the_tail_run():
    tail = {"supply": 3e-15, "charge": 1e-16, "load": 2e-16, "window": 4e-9}
    alone = run.edge_figures(edge_data(), RISING_EDGE, 0.001, VDD)
    found = run.edge_figures(edge_data(), RISING_EDGE, 0.001, VDD, tail)
    for key in ("supply", "charge", "window"):
        assert found[key] == pytest.approx(alone[key] + tail[key])
    assert found["load_charge"] == pytest.approx(alone["load_charge"] + tail["load"])


@pytest.mark.parametrize("away, passes", [(measure.SETTLED - 0.001, True), (measure.SETTLED + 0.001, False)])
def test_edge_whose_operating_point_puts_the_output_off_its_old_rail_fails(away, passes):
    data = edge_data(out_start=away * VDD)
    if passes:
        run.edge_figures(data, RISING_EDGE, 0.001, VDD)
    else:
        with pytest.raises(measure.MeasureError, match="operating point puts the output"):
            run.edge_figures(data, RISING_EDGE, 0.001, VDD)


def test_edge_whose_window_ends_before_the_output_settles_fails():
    data = edge_data()
    data["v(out1)"] = np.interp(EDGE_TIME, [0.1e-9, 3e-9], [0.0, VDD])
    with pytest.raises(measure.MeasureError, match="output ends at"):
        run.edge_figures(data, RISING_EDGE, 0.3, VDD)


def test_each_slew_has_a_rising_and_a_falling_input_edge_that_stops_at_the_new_rail():
    plan = run.edges(run.steps("tt"), VDD, False, {True: 2e-10, False: 3e-10})
    assert len(plan) == 2 * len(setup.SLEWS_NS)
    first, second = plan[0], plan[1]
    assert first["input_rising"] and not first["output_rising"]
    assert first["until"] == (("v(out1)", "lt", VDD * run.STOP_SHARE),)
    assert second["until"] == (("v(out1)", "gt", pytest.approx(VDD * (1 - run.STOP_SHARE))),)
    assert first["pwl"][0] == (0.0, 0.0) and first["pwl"][-1][1] == VDD
    assert first["leakage"] == 2e-10 and second["leakage"] == 3e-10


def settled_edge():
    return run.edges(run.steps("tt"), VDD, False, {True: 2e-10, False: 3e-10})[0]


def ended(supply, input_level=VDD, end=1e-9):
    time = np.array([0.0, end / 2, end])
    return {"time": time, "v(in1)": np.array([0.0, VDD / 2, input_level]), "vdd1#branch": -np.full(3, supply)}


@pytest.mark.parametrize("away, tail", [(run.SETTLED_CURRENT * 0.99, False), (run.SETTLED_CURRENT * 1.01, True),
                                        (-run.SETTLED_CURRENT * 0.99, False), (-run.SETTLED_CURRENT * 1.01, True)])
def test_supply_just_inside_or_past_its_limit_of_leakage(away, tail):
    edge = settled_edge()
    assert run.needs_tail(ended(edge["leakage"] + away), edge) is tail


def test_input_short_of_its_rail_needs_a_tail():
    edge = settled_edge()
    assert run.needs_tail(ended(edge["leakage"], input_level=VDD * 0.99), edge)


def test_run_that_reached_its_last_stop_needs_no_tail():
    edge = settled_edge()
    assert not run.needs_tail(ended(edge["leakage"] + 1e-6, end=edge["stop"] * 1e-9), edge)
