"""Switched charge of the encoder's nets."""

import sys

import numpy as np
import pytest

from benches import encoder_bench

sys.path.insert(0, str(encoder_bench.ROOT / "benches" / "review"))
import encoder_charge  # noqa: E402


def test_rises_need_both_levels():
    vdd = 1.8
    # two full rises, a glitch to 50% and a dip to 50% that count as nothing
    wave = np.array([0, 1.8, 0, 0.9, 0, 1.8, 0.9, 1.8])
    assert encoder_charge.rises(wave, vdd) == 2
    assert encoder_charge.rises(np.full(5, 1.8), vdd) == 0


def test_table_interpolates_both_axes():
    table = (np.array([0.1, 0.2]), np.array([0.001, 0.003]), np.array([[1.0, 3.0], [2.0, 4.0]]))
    assert encoder_charge.table_value(table, 0.15, 0.002) == pytest.approx(2.5)


def test_every_net_is_loaded():
    if not encoder_charge.CELLS.is_file():
        pytest.fail(f"{encoder_charge.CELLS} not found: run make encoder")
    netlist = encoder_charge.Netlist(encoder_charge.CELLS)
    cells = sorted({cell for _, cell, _ in netlist.connections})
    liberty = encoder_charge.Liberty(encoder_charge.LIBERTY, cells)
    print(f"encoder_charge: {len(netlist.nets)} nets, {len(cells)} cell types")

    # Every net but D has input pins on it, and every net but the rails has a driver
    loads = dict.fromkeys(netlist.nets, 0)
    drivers = dict.fromkeys(netlist.nets, 0)
    for _, cell, connection in netlist.connections:
        for pin, node in connection.items():
            if pin in encoder_charge.SUPPLY_PINS:
                continue
            loads[node] += pin in liberty.cells[cell]["inputs"]
            drivers[node] += pin in liberty.cells[cell]["outputs"]
    for net in netlist.nets:
        assert loads[net] > 0 or net.startswith("D"), f"{net} drives no pin"
        assert drivers[net] == (0 if net in netlist.ports and not net.startswith("D") else 1), f"{net} drivers"
