"""Trim fingerprint tests"""

import pytest

from shuri.fingerprint import FingerprintError, check, circuit, record_lines, subcircuits

CELL = """* a cell
.subckt inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.5u
+ l=0.13u ng=1 m=1
.ends inv
"""


def test_comments_and_spacing_do_not_count():
    other = "** written elsewhere\n" + CELL.replace("w=1u l=0.13u", "w=1u    l=0.13u").replace("XMN", "xmn")
    assert subcircuits(CELL) == subcircuits(other)


def test_a_changed_device_changes_the_print():
    assert subcircuits(CELL)["inv"] != subcircuits(CELL.replace("w=0.5u", "w=0.6u"))["inv"]


def test_continuation_is_part_of_the_device():
    assert subcircuits(CELL)["inv"] != subcircuits(CELL.replace("+ l=0.13u", "+ l=0.15u"))["inv"]


def test_check_passes_on_the_same_circuit(tmp_path):
    (tmp_path / "cells.spice").write_text(CELL)
    (tmp_path / "top.spice").write_text(".subckt top A Y VDD VSS\nx1 A Y VDD VSS inv\n.ends\n")
    prints = circuit(tmp_path / "cells.spice", [tmp_path / "top.spice"])
    assert sorted(prints) == ["inv", "top"]
    check("\n".join(record_lines(prints)), prints)


def test_check_fails_on_a_changed_or_unknown_cell():
    prints = subcircuits(CELL)
    text = "\n".join(record_lines(prints))
    with pytest.raises(FingerprintError, match="changed"):
        check(text, subcircuits(CELL.replace("w=0.5u", "w=0.6u")))
    with pytest.raises(FingerprintError, match="not in the trim"):
        check(text, {**prints, "buffer": "0" * 16})


def test_a_trim_without_a_record_fails():
    with pytest.raises(FingerprintError, match="records no circuit"):
        check(".param dly_code=7\n", subcircuits(CELL))


def test_a_broken_netlist_fails():
    with pytest.raises(FingerprintError):
        subcircuits(".subckt inv A Y\nXMN Y A 0 0 sg13_lv_nmos\n")
    with pytest.raises(FingerprintError):
        subcircuits("* nothing here\n")
