"""Tests of the top level's device list"""

import pytest

from model.measure import MeasurementError
from model.netlist import device_nodes, mos_devices


def write_cells(folder, top="xinv a b vdd 0 inverter\n"):
    folder.mkdir()
    (folder / "inverter.sp").write_text(
        "* inverter\n.subckt inverter IN OUT AVDD VSS\n"
        "xmn OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u $ pull-down\n"
        "xmp OUT IN AVDD AVDD sg13_hv_pmos w=2u\n+ l=0.4u\n"
        "xc1 OUT VSS cparasitic c=2f\n.ends inverter\n")
    (folder / "top.sp").write_text(
        "* top\n.subckt top A Y AVDD VSS\nxone A mid AVDD VSS inverter\nxtwo mid Y AVDD VSS inverter\n.ends top\n")
    deck = folder / "bench.sp"
    deck.write_text("bench\n" + top)
    return deck


def test_devices_carry_bench_and_hierarchical_nodes(tmp_path):
    deck = write_cells(tmp_path / "cells", "xdut in out vdd 0 top\n")
    devices = mos_devices(deck, "top", tmp_path / "cells")
    assert devices["xdut.xone.xmn"] == ("sg13_hv_nmos", ("xdut.mid", "in", "0", "0"), ("top", "inverter"))
    assert devices["xdut.xtwo.xmp"] == ("sg13_hv_pmos", ("out", "xdut.mid", "vdd", "vdd"), ("top", "inverter"))
    assert len(devices) == 4
    assert device_nodes(devices) == ["in", "out", "vdd", "xdut.mid"]


def test_a_bench_without_one_instance_fails(tmp_path):
    deck = write_cells(tmp_path / "cells", "")
    with pytest.raises(MeasurementError):
        mos_devices(deck, "top", tmp_path / "cells")
    deck.write_text("bench\nxdut in out vdd 0 top\nxtwo in out vdd 0 top\n")
    with pytest.raises(MeasurementError):
        mos_devices(deck, "top", tmp_path / "cells")


def test_an_instance_with_missing_nets_fails(tmp_path):
    deck = write_cells(tmp_path / "cells", "xdut in out vdd top\n")
    with pytest.raises(MeasurementError):
        mos_devices(deck, "top", tmp_path / "cells")
