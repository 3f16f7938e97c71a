"""CI cost counter tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from ci_cost import CostError, bench_costs, count_transistors  # noqa: E402

CELLS = """.subckt inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt pair A Y VDD VSS
x1 A m VDD VSS inv
x2 m Y VDD VSS inv m=2
XR Y VSS rppd w=1u l=1u
.ends
"""


def write_run(folder, iterations, analysis):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text("* run\n.include cells.spice\n.control\nalter r1 = 2\n.endc\n"
                                   "xtop a y vdd 0 pair\nxone a z vdd 0\n+ inv\n.end\n")
    (folder / "run.log").write_text(f"Transient iterations = {iterations // 2}\nTotal analysis time (seconds) = 1\n"
                                    f"Transient iterations = {iterations}\n"
                                    f"Total analysis time (seconds) = {analysis}\n")


def test_transistors_are_counted_through_subcircuits(tmp_path):
    write_run(tmp_path / "spec" / "chop" / "tt", 100, 30)
    # pair: inv + 2 x inv = 6, plus one inv = 2
    assert count_transistors(tmp_path / "spec" / "chop" / "tt" / "run.sp", tmp_path / "kit") == 8


def test_bench_costs_take_the_last_report_of_each_log(tmp_path):
    write_run(tmp_path / "spec" / "chop" / "tt", 100, 30)
    write_run(tmp_path / "spec" / "chop" / "tt" / "1", 300, 90)
    write_run(tmp_path / "spec" / "dco" / "ss_hot", 50, 6)
    costs = bench_costs(tmp_path / "spec", tmp_path / "kit")
    assert costs["chop"]["iterations"] == 400
    assert costs["chop"]["transistor_iterations"] == 3200
    assert costs["chop"]["analysis"] == pytest.approx(120)
    assert costs["dco"]["transistor_iterations"] == 400


def test_a_log_without_its_deck_fails(tmp_path):
    folder = tmp_path / "spec" / "chain" / "tt"
    folder.mkdir(parents=True)
    (folder / "search.log").write_text("Transient iterations = 10\n")
    with pytest.raises(CostError):
        bench_costs(tmp_path / "spec", tmp_path / "kit")


def test_a_reset_that_restarts_the_counts_is_summed(tmp_path):
    folder = tmp_path / "spec" / "band" / "tt"
    write_run(folder, 100, 30)
    (folder / "run.log").write_text("Transient iterations = 40\nTotal analysis time (seconds) = 2\n"
                                    "Transient iterations = 70\nTotal analysis time (seconds) = 3\n"
                                    "counts restart\n"
                                    "Transient iterations = 85\nTotal analysis time (seconds) = 1\n")
    costs = bench_costs(tmp_path / "spec", tmp_path / "kit")
    assert costs["band"]["iterations"] == 155
    assert costs["band"]["transistor_iterations"] == 155 * 8
    assert costs["band"]["analysis"] == pytest.approx(4)
