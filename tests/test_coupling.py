"""Tests of the input line coupling table."""

from pathlib import Path

import pytest

from layout import coupling

CASE = Path(__file__).resolve().parent / "cases" / "coupling_slice.spice"


def table(path):
    pairs, nets = coupling.read_capacitors(path)
    return {name: (positive * 1e15, negative * 1e15) for name, positive, negative in coupling.coupling_table(pairs, nets)}


def swapped(tmp_path):
    text = CASE.read_text().replace("VINP", "SWAP").replace("VINN", "VINP").replace("SWAP", "VINN")
    path = tmp_path / "swapped.spice"
    path.write_text(text)
    return path


def test_known_couplings():
    rows = table(CASE)
    assert rows["NBIAS"] == pytest.approx((0.5, 3.0))
    assert rows["VDD"] == pytest.approx((4.0, 1.0))
    assert rows["VSS"] == pytest.approx((10.0, 12.0))
    assert rows["CLK"] == pytest.approx((0.25, 0.25))
    assert rows["other input"] == pytest.approx((1.5, 1.5))


def test_spice_numbers():
    assert coupling.spice_number("4.56f") == pytest.approx(4.56e-15)
    assert coupling.spice_number("2meg") == pytest.approx(2e6)
    assert coupling.spice_number("3.3569e-16") == pytest.approx(3.3569e-16)
    assert coupling.spice_number("1pF") == pytest.approx(1e-12)
    with pytest.raises(ValueError):
        coupling.spice_number("f4")


def test_worst_imbalance_in_both_orders(tmp_path, capsys):
    assert coupling.main([str(CASE)]) == 0
    assert "imbalance_ff = 3.0000" in capsys.readouterr().out
    assert coupling.main([str(swapped(tmp_path))]) == 0
    assert "imbalance_ff = -3.0000" in capsys.readouterr().out


def test_column_scales_with_slices(capsys):
    assert coupling.main([str(CASE), "--slices", "4"]) == 0
    assert "+3.000 fF per slice, +12.00 fF over 4 slices" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert coupling.main([str(tmp_path / "absent.spice")]) == 1


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(CASE.read_text().replace("C3 VINP VDD 4e-15", "C3 VINP VDD four"))
    with pytest.raises(coupling.CouplingError, match="unreadable"):
        coupling.read_capacitors(path)
    path.write_text(CASE.read_text().replace("C3 VINP VDD 4e-15", "C3 VINP VDD"))
    with pytest.raises(coupling.CouplingError, match="two nets and a value"):
        coupling.read_capacitors(path)


def test_missing_net_fails(tmp_path):
    path = tmp_path / "no_clock.spice"
    path.write_text(CASE.read_text().replace("CLK", "CK"))
    with pytest.raises(coupling.CouplingError, match="CLK"):
        table(path)


def test_netlist_without_coupling_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("C")))
    with pytest.raises(coupling.CouplingError, match="no capacitance"):
        table(path)
