import os

import pytest

from meas.netlist import frozen_netlist, leaf_instances, netlist_kind, npn_terminals
from meas.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_every_npn_found_with_flattened_nets():
    devices = npn_terminals(os.path.join(CASES, "nested.sp"))
    assert len(devices) == 5
    by_name = {name: (c, b, e) for name, c, b, e in devices}
    assert by_name["xdut.xp1.xq1"] == ("out", "a", "xdut.tail")
    assert by_name["xdut.xp2.xq2"] == ("out", "a", "xdut.tail")
    assert by_name["xdut.xp2.xq1"] == ("vdd", "b", "xdut.tail")
    assert by_name["xdut.xqref"] == ("vdd", "vdd", "xdut.ref")


def test_kit_devices_stay_leaves():
    cells = sorted(cell for _, cell, _ in leaf_instances(os.path.join(CASES, "nested.sp")))
    assert cells == ["npn13g2"] * 5 + ["rppd"]


def test_unclosed_subcircuit_fails():
    with pytest.raises(MeasureError, match="not closed"):
        leaf_instances(os.path.join(CASES, "unclosed.sp"))


def test_port_count_mismatch_fails():
    with pytest.raises(MeasureError, match="nets for"):
        leaf_instances(os.path.join(CASES, "wrong_ports.sp"))


def test_missing_netlist_fails():
    with pytest.raises(MeasureError, match="no such file"):
        npn_terminals(os.path.join(CASES, "absent.sp"))


@pytest.mark.parametrize("head, kind", [("* mixer_core, extracted by Magic\n", "extracted core"), ("* mixer_core\n", "schematic")])
def test_netlist_kind_of_the_core(tmp_path, head, kind):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench conversion\n" + head + ".subckt mixer_core vdd vss\n.ends\n")
    assert netlist_kind(str(cells)) == kind


def test_netlist_kind_without_the_core_or_file_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* mixer_core, extracted by Magic\n.subckt rf_gm a b\n.ends\n")
    with pytest.raises(MeasureError, match="holds no mixer_core"):
        netlist_kind(str(cells))
    with pytest.raises(MeasureError, match="no such file"):
        netlist_kind(str(tmp_path / "absent.spice"))


def test_frozen_netlist_leaves_out_shorted_instances_and_self_heating(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(
        ".subckt core vdd vss out\n"
        "X1 out vdd vss vss npn13g2 nx=1\n"
        "X2 vss vss vss vss npn13g2 nx=1\n"
        "X3 vss vss vss\n+ vss npn13g2 nx=1\n"
        "X4 vdd vdd vss rppd l=69.2u w=3u\n"
        "xq1 e1 e1 vss vss npn13G2 Nx=1\n"
        "X5 out vdd\n+ vss vss npn13g2 nx=1\n"
        ".ends core\n"
    )
    target = tmp_path / "frozen.spice"
    assert frozen_netlist(source, target) == 2
    lines = target.read_text().splitlines()
    assert lines == [
        ".subckt core vdd vss out",
        "X1 out vdd vss vss npn13g2 nx=1 selft=0",
        "X4 vdd vdd vss rppd l=69.2u w=3u",
        "xq1 e1 e1 vss vss npn13G2 Nx=1 selft=0",
        "X5 out vdd",
        "+ vss vss npn13g2 nx=1 selft=0",
        ".ends core",
    ]
