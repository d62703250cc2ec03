import re

import pytest

from benches.dfdnu_study import sequence
from brenka.study import flops

VDD = 1.2


def test_each_sample_expects_the_d_of_the_edge_before_it():
    half = sequence.half_ns(VDD)
    found = sequence.samples(VDD)
    assert [expected for _, expected in found] == list(sequence.DATA)
    assert all(2 * k * half < moment < (2 * k + 2) * half for k, (moment, _) in enumerate(found))


def test_d_moves_while_clk_is_high_and_only_where_the_pattern_changes():
    text = sequence.deck("header.spice", "cells.spice", VDD)
    points = re.search(r"^vd d 0 pwl\((.*)\)$", text, re.M).group(1).split()
    moments = [float(value.rstrip("n")) for value in points[2::4]]
    half = sequence.half_ns(VDD)
    assert len(moments) == len(sequence.DATA) - 1
    assert all(((moment / half) % 2) == pytest.approx(1.5) for moment in moments)


def test_half_period_grows_as_the_supply_falls():
    assert sequence.half_ns(0.7) > sequence.half_ns(1.08) > sequence.half_ns(1.2) == 10.0


def test_netlist_with_other_ports_fails(tmp_path):
    netlist = tmp_path / "other.cdl"
    netlist.write_text(".SUBCKT brenka_dfdnu_1 CLK D Q QN VDD VSS\nMN1 Q D VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n"
                       "MN2 QN D VSS VSS sg13_lv_nmos w=0.3u l=0.13u\nMN3 VDD CLK VSS VSS sg13_lv_nmos w=0.3u "
                       "l=0.13u\n.ENDS\n")
    with pytest.raises(flops.FlopError, match="ports"):
        sequence.run(netlist, "tt", tmp_path / "run")


def test_missing_netlist_fails(tmp_path, capsys):
    assert sequence.main(["--netlist", str(tmp_path / "missing.cdl"), "--corner", "tt", "--out",
                          str(tmp_path)]) == 1
    assert "sequence:" in capsys.readouterr().err


def test_schematic_captures_every_value_at_tt(tmp_path, capsys):
    assert sequence.main(["--corner", "tt", "--out", str(tmp_path)]) == 0
    assert "wrong_captures = 0" in capsys.readouterr().out
