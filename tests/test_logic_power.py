"""Liberty parsing and arithmetic of the logic power estimate"""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_power", ROOT / "scripts" / "logic_power.py")
logic_power = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_power)

LIBERTY = """
library ("small") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__clkbuf_1") {
        cell_leakage_power : 1.0;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.1, 1.0");
                    index_2("0.001, 0.011");
                    values("0.010, 0.020", \\
                        "0.030, 0.040");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.1, 1.0");
                    index_2("0.001, 0.011");
                    values("0.000, -0.010", \\
                        "0.000, -0.010");
                }
            }
            timing () {
                related_pin : "A";
                rise_transition ("del_1_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.001, 0.011");
                    values("0.1, 0.3", \\
                        "0.1, 0.3");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.001, 0.011");
                    values("0.1, 0.1", \\
                        "0.1, 0.1");
                }
            }
        }
    }
    cell ("gate_latch") {
        cell_leakage_power : 0.5;
        leakage_power () {
            value : 9.0;
        }
        latch ("IQ", "IQ_N") {
            enable : "!GATE_N";
        }
        pin ("GATE_N") {
            capacitance : 0.002;
            clock : "true";
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.1, 1.0");
                    values("0.010, 0.020, 0.030");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.1, 1.0");
                    values("0.001, 0.002, 0.003");
                }
            }
        }
        pin ("Q") {
            direction : "output";
        }
    }
    cell ("gate_and") {
        cell_leakage_power : 0.25;
        pin ("A") {
            capacitance : 0.001;
            direction : "input";
            internal_power () {
                when : "B";
                rise_power ("power_inputs_1") {
                    index_1("0.01, 1.0");
                    values("0.004, 0.004");
                }
            }
            internal_power () {
                when : "!B";
                rise_power ("power_inputs_1") {
                    index_1("0.01, 1.0");
                    values("0.001, 0.001");
                }
            }
        }
        pin ("B") {
            capacitance : 0.001;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.005, 0.005", \\
                        "0.005, 0.005");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.5, 0.5", \\
                        "0.5, 0.5");
                }
            }
            timing () {
                related_pin : "A";
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.2, 0.2", \\
                        "0.2, 0.2");
                }
            }
        }
    }
    cell ("flop") {
        cell_leakage_power : 0.125;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
        }
        pin ("CLK") {
            capacitance : 0.004;
            clock : "true";
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.1, 0.3");
                    values("0.010, 0.030");
                }
            }
        }
        pin ("D") {
            capacitance : 0.001;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
        }
    }
}
"""

# clk into a latch and an and gate, whose output clocks two flops
NETLIST = {"modules": {"top": {
    "ports": {"clk": {"bits": [2]}},
    "cells": {
        "latch": {"type": "gate_latch", "connections": {"GATE_N": [2], "Q": [3]}},
        "gate": {"type": "gate_and", "connections": {"A": [2], "B": [3], "X": [4]}},
        "first": {"type": "flop", "connections": {"CLK": [4], "D": [5], "Q": [6]}},
        "second": {"type": "flop", "connections": {"CLK": [4], "D": [6], "Q": [5]}},
    }}}}


@pytest.fixture(name="cells")
def fixture_cells():
    return logic_power.read_cells(LIBERTY, {"sky130_fd_sc_hd__clkbuf_1", "gate_latch", "gate_and", "flop"})


def test_cells_read_with_leakage_pins_and_state(cells):
    print("reading cells of a small liberty")
    assert cells["gate_latch"]["leakage_nw"] == 0.5
    assert sorted(cells["gate_latch"]["pins"]) == ["GATE_N", "Q"]
    assert sorted(cells["sky130_fd_sc_hd__clkbuf_1"]["pins"]) == ["A", "X"]
    assert cells["gate_latch"]["sequential"] and cells["flop"]["sequential"]
    assert not cells["gate_and"]["sequential"]
    assert logic_power.attribute(cells["gate_and"]["pins"]["A"], "capacitance") == 0.001
    assert logic_power.direction(cells["gate_and"]["pins"]["X"]) == "output"


def test_missing_cell_fails():
    print("asking for a cell the liberty lacks")
    with pytest.raises(logic_power.PowerError):
        logic_power.read_cells(LIBERTY, {"gate_latch", "gate_or"})


def test_unbalanced_liberty_fails():
    print("reading a truncated liberty")
    with pytest.raises(logic_power.PowerError):
        logic_power.read_cells(LIBERTY[:LIBERTY.index('cell ("flop")') + 40], {"flop"})


def test_tables_interpolate_in_both_dimensions(cells):
    print("looking up one- and two-dimensional tables")
    pin = cells["gate_latch"]["pins"]["GATE_N"]
    assert logic_power.switching_energy_pj(pin, 0.55) == pytest.approx(0.0275)
    assert logic_power.switching_energy_pj(pin, 5.0) == pytest.approx(0.033)
    output = cells["sky130_fd_sc_hd__clkbuf_1"]["pins"]["X"]
    assert logic_power.switching_energy_pj(output, 0.55, 0.006, "A") == pytest.approx(0.025 - 0.005)
    assert logic_power.output_transition(output, "A", 0.1, 0.006) == pytest.approx(0.15)


def test_energy_takes_largest_state_and_related_pin(cells):
    print("choosing between internal power groups")
    assert logic_power.switching_energy_pj(cells["gate_and"]["pins"]["A"], 0.1) == pytest.approx(0.004)
    assert logic_power.switching_energy_pj(cells["gate_and"]["pins"]["X"], 0.1, 0.01, "A") == pytest.approx(0.005)
    with pytest.raises(logic_power.PowerError):
        logic_power.output_transition(cells["gate_and"]["pins"]["X"], "B", 0.1, 0.01)


def test_gated_clock_found_behind_the_and_only(cells):
    print("tracing the clock through the gate")
    parts = logic_power.instances(NETLIST, "top")
    clock, gated = logic_power.clock_nets(NETLIST, "top", "clk", parts, cells)
    assert clock == 2
    assert gated == {4}
    assert sorted(logic_power.loads_on(2, parts, cells)) == [("gate_and", "A"), ("gate_latch", "GATE_N")]
    assert logic_power.loads_on(4, parts, cells) == [("flop", "CLK"), ("flop", "CLK")]
    with pytest.raises(logic_power.PowerError):
        logic_power.clock_nets(NETLIST, "top", "clock", parts, cells)


def test_estimate_splits_always_and_gated_power(cells):
    print("summing the estimate")
    parts = logic_power.instances(NETLIST, "top")
    figures = logic_power.estimate(parts, cells, 2, {4}, 2.0, 1e6, 0.1)
    assert figures["cells"] == 5
    assert figures["leakage_uw"] == pytest.approx((1.0 + 0.5 + 0.25 + 2 * 0.125) * 1e-3)

    # buffer into 3 fF: its tables give 0.010 pJ, the load 0.012 pJ, and its edge is 0.12 ns
    assert figures["clock_buffer_uw"] == pytest.approx(0.010 + 0.003 * 4)
    latch = 0.020 + 0.01 * 0.02 / 0.9 + 0.002 + 0.001 * 0.02 / 0.9
    assert figures["clock_gate_uw"] == pytest.approx(latch + 0.004)

    # and gate into 8 fF, then two flops at its 0.2 ns edge
    assert figures["gated_clock_uw"] == pytest.approx(0.005 + 0.008 * 4 + 2 * 0.020)
    assert figures["logic_power_uw"] == pytest.approx(
        figures["leakage_uw"] + figures["clock_buffer_uw"] + figures["clock_gate_uw"])
    assert figures["logic_power_calibrating_uw"] == pytest.approx(
        figures["logic_power_uw"] + figures["gated_clock_uw"])
