#!/usr/bin/env python3
"""Calibration logic power at typical"""
import argparse
import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
LIBERTY = PDK / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
DONT_USE = ["sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe_*"]
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_1"
BRACE = re.compile(r"[{}]")


class PowerError(RuntimeError):
    """A synthesis or a library look-up that failed"""


def progress(text):
    print(text, file=sys.stderr, flush=True)


# liberty parsing

def closing_brace(text, start):
    """Index of the brace that closes the first one at or after start"""
    depth = 0
    opening = text.find("{", start)
    if opening < 0:
        raise PowerError("no group opens after offset %d" % start)
    for match in re.finditer(r"[{}]", text[opening:]):
        depth += 1 if match.group() == "{" else -1
        if depth == 0:
            return opening + match.start()
    raise PowerError("unbalanced braces in the liberty")


def top_level(text):
    """The text of a group body with its nested groups removed"""
    kept = []
    depth = 0
    for piece in re.split(r"([{}])", text):
        if piece == "{":
            depth += 1
        elif piece == "}":
            depth -= 1
        elif depth == 0:
            kept.append(piece)
    return "".join(kept)


def groups(text, kind):
    """Yield (name, body) of each group of one kind at the top level of text"""
    pattern = re.compile(r'(?<![\w])%s\s*\(\s*"?([^")]*)"?\s*\)\s*\{' % re.escape(kind))
    depth = 0
    index = 0
    while index < len(text):
        brace = BRACE.search(text, index)
        match = pattern.search(text, index)
        if match and depth == 0 and (not brace or match.start() <= brace.start()):
            end = closing_brace(text, match.start())
            yield match.group(1), text[match.end():end]
            index = end + 1
            continue
        if not brace:
            return
        depth += 1 if brace.group() == "{" else -1
        index = brace.end()


def attribute(text, name):
    """A simple attribute at the top level of a group body, as a float"""
    match = re.search(r"(?<![\w])%s\s*:\s*\"?([-+0-9.eE]+)\"?\s*;" % re.escape(name), top_level(text))
    if not match:
        raise PowerError("no %s in the liberty group" % name)
    return float(match.group(1))


def text_attribute(text, name):
    match = re.search(r'(?<![\w])%s\s*:\s*"?([^";]*)"?\s*;' % re.escape(name), top_level(text))
    return match.group(1).strip() if match else None


def read_cells(liberty_text, names):
    """Leakage, pins and whether it stores state, of each named cell"""
    cells = {}
    for name in set(names):
        match = re.search(r'(?<![\w])cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name), liberty_text)
        if not match:
            continue
        body = liberty_text[match.end():closing_brace(liberty_text, match.start())]
        cells[name] = {
            "leakage_nw": attribute(body, "cell_leakage_power"),
            "pins": dict(groups(body, "pin")),
            "sequential": bool(re.search(r"(?<![\w])(ff|latch)\s*\(", body)),
        }
    missing = set(names) - set(cells)
    if missing:
        raise PowerError("cells missing from the liberty: %s" % ", ".join(sorted(missing)))
    return cells


def direction(pin_body):
    return text_attribute(pin_body, "direction")


# table look-up

def numbers(text):
    return [float(value) for value in re.split(r"[\s,\\]+", text.strip()) if value]


def table(text):
    """Indices and rows of a liberty table of one or two dimensions"""
    first = re.search(r'index_1\s*\(\s*"([^"]*)"\s*\)', text)
    second = re.search(r'index_2\s*\(\s*"([^"]*)"\s*\)', text)
    values = re.search(r"values\s*\(([^)]*)\)", text)
    if not first or not values:
        raise PowerError("a liberty table without index_1 or values")
    rows = [numbers(row) for row in re.findall(r'"([^"]*)"', values.group(1))]
    columns = numbers(second.group(1)) if second else None
    if columns is None:
        if len(rows) != 1 or len(rows[0]) != len(numbers(first.group(1))):
            raise PowerError("a one-dimensional table whose values do not match its index")
    elif len(rows) != len(numbers(first.group(1))) or any(len(row) != len(columns) for row in rows):
        raise PowerError("a two-dimensional table whose values do not match its indices")
    return numbers(first.group(1)), columns, rows


def interpolate(points, values, x):
    """Linear interpolation, held at the table's ends"""
    if x <= points[0]:
        return values[0]
    for left in range(len(points) - 1):
        if x <= points[left + 1]:
            fraction = (x - points[left]) / (points[left + 1] - points[left])
            return values[left] + fraction * (values[left + 1] - values[left])
    return values[-1]


def look_up(text, transition, load=None):
    """A table's value at an input transition (ns) and, for two dimensions, a load (pF)"""
    first, second, rows = table(text)
    if second is None:
        return interpolate(first, rows[0], transition)
    across = [interpolate(second, row, load) for row in rows]
    return interpolate(first, across, transition)


# cell energies

def switching_energy_pj(pin_body, transition, load=None, related=None):
    """Internal energy of one rise and one fall of a pin

    An output pin's tables hold half of the load's charge on the rise and take it back on the
    fall, so only the sum of the two is the energy inside the cell. Where a pin has groups for
    several states of the other inputs the largest is taken, so the figure is an upper bound.
    """
    energies = []
    for _, power in groups(pin_body, "internal_power"):
        if related is not None and text_attribute(power, "related_pin") != related:
            continue
        total = 0.0
        for kind in ("rise_power", "fall_power"):
            for _, body in groups(power, kind):
                total += look_up(body, transition, load)
        energies.append(total)
    return max(energies) if energies else 0.0


def output_transition(pin_body, related, transition, load):
    """Mean of the rise and fall transition of an output driven from one input"""
    for _, timing in groups(pin_body, "timing"):
        if text_attribute(timing, "related_pin") != related:
            continue
        edges = [look_up(body, transition, load) for kind in ("rise_transition", "fall_transition")
                 for _, body in groups(timing, kind)]
        if edges:
            return sum(edges) / len(edges)
    raise PowerError("no transition table from pin %s" % related)


# netlist

def synthesise(source, top, liberty, folder):
    """Map the RTL to the kit's cells and return the netlist as JSON"""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / (top + ".json")
    dont_use = " ".join("-dont_use %s" % cell for cell in DONT_USE)
    script = "; ".join([
        "read_slang %s --top %s" % (source, top),
        "synth -top %s -flatten" % top,
        "dfflibmap %s -liberty %s" % (dont_use, liberty),
        "abc %s -liberty %s" % (dont_use, liberty),
        "opt_clean -purge",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "write_json %s" % netlist,
    ])
    log = folder / "yosys.log"
    if netlist.exists():
        netlist.unlink()
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], capture_output=True, text=True)
    if result.returncode != 0 or not netlist.exists():
        raise PowerError("yosys failed, see %s" % log)
    return json.loads(netlist.read_text())


def instances(netlist, top):
    """(name, cell type, {pin: bit}) of every instance"""
    module = netlist["modules"][top]
    found = []
    for name, cell in module["cells"].items():
        pins = {pin: bits[0] for pin, bits in cell["connections"].items() if len(bits) == 1}
        found.append((name, cell["type"], pins))
    return found


def clock_nets(netlist, top, clock, parts, cells):
    """The clock port's bit and the bits that gates on it drive

    A combinational cell with an input on the clock (the clock gate's and) drives a gated
    clock. A latch or flip-flop on the clock does not, because its output holds between edges.
    """
    ports = netlist["modules"][top]["ports"]
    if clock not in ports:
        raise PowerError("%s has no port %s" % (top, clock))
    bit = ports[clock]["bits"][0]
    gated = set()
    for _, kind, pins in parts:
        library = cells[kind]
        if library["sequential"] or bit not in pins.values():
            continue
        for pin, net in pins.items():
            if direction(library["pins"][pin]) == "output":
                gated.add(net)
    return bit, gated


def loads_on(net, parts, cells):
    """(cell type, input pin) of every input on a net"""
    return [(kind, pin) for _, kind, pins in parts for pin, bit in pins.items()
            if bit == net and direction(cells[kind]["pins"][pin]) == "input"]


def drivers_of(net, parts, cells):
    """(cell type, output pin, input pins) of every cell driving a net"""
    found = []
    for _, kind, pins in parts:
        for pin, bit in pins.items():
            if bit == net and direction(cells[kind]["pins"][pin]) == "output":
                found.append((kind, pin, pins))
    return found


# power

def estimate(parts, cells, clock_bit, gated_bits, vdd, frequency, edge):
    """Leakage, the clock buffer and gate that always run, and the gated clock while it runs"""
    buffer = cells[CLOCK_BUFFER]
    leakage_uw = (sum(cells[kind]["leakage_nw"] for _, kind, _ in parts) + buffer["leakage_nw"]) * 1e-3

    # clock buffer into the gate's inputs
    gate_loads = loads_on(clock_bit, parts, cells)
    if not gate_loads:
        raise PowerError("no cell input is connected to the clock")
    gate_load_pf = sum(attribute(cells[kind]["pins"][pin], "capacitance") for kind, pin in gate_loads)
    buffer_energy = switching_energy_pj(buffer["pins"]["X"], edge, gate_load_pf, "A")
    buffer_energy += gate_load_pf * vdd ** 2
    buffered_edge = output_transition(buffer["pins"]["X"], "A", edge, gate_load_pf)

    # clock pins of the gate itself, which toggle after cal_done too
    gate_energy = sum(switching_energy_pj(cells[kind]["pins"][pin], buffered_edge)
                      for kind, pin in gate_loads)

    # gated clock, from its driver to the flip-flops
    gated_energy = 0.0
    gated_pins = 0
    for net in gated_bits:
        loads = loads_on(net, parts, cells)
        load_pf = sum(attribute(cells[kind]["pins"][pin], "capacitance") for kind, pin in loads)
        gated_energy += load_pf * vdd ** 2
        gated_pins += len(loads)
        for kind, pin, pins in drivers_of(net, parts, cells):
            related = [name for name, bit in pins.items() if bit == clock_bit]
            body = cells[kind]["pins"][pin]
            gated_energy += switching_energy_pj(body, buffered_edge, load_pf, related[0])
            gated_edge = output_transition(body, related[0], buffered_edge, load_pf)
            gated_energy += sum(switching_energy_pj(cells[load]["pins"][load_pin], gated_edge)
                                for load, load_pin in loads)

    microwatts = frequency * 1e-6
    figures = {
        "cells": len(parts) + 1,
        "gate_clock_pins": len(gate_loads),
        "gated_clock_pins": gated_pins,
        "leakage_uw": leakage_uw,
        "clock_buffer_uw": buffer_energy * microwatts,
        "clock_gate_uw": gate_energy * microwatts,
        "gated_clock_uw": gated_energy * microwatts,
    }
    figures["logic_power_uw"] = leakage_uw + figures["clock_buffer_uw"] + figures["clock_gate_uw"]
    figures["logic_power_calibrating_uw"] = figures["logic_power_uw"] + figures["gated_clock_uw"]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", default=str(ROOT / "rtl" / "lpf_sar.sv"))
    parser.add_argument("--top", default="lpf_sar")
    parser.add_argument("--clock", default="clk")
    parser.add_argument("--liberty", default=str(LIBERTY))
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--frequency", type=float, default=16e6)
    # the 1 ns full-swing edge of the reference clock, between the liberty's 20 and 80 % points
    parser.add_argument("--edge", type=float, default=0.6, help="clock transition in ns")
    parser.add_argument("--out", default=str(ROOT / "build" / "logic_power"))
    arguments = parser.parse_args()

    liberty = pathlib.Path(arguments.liberty)
    try:
        if not liberty.exists():
            raise PowerError("no liberty at %s" % liberty)

        # synthesise
        progress("synthesising %s with yosys" % arguments.source)
        netlist = synthesise(arguments.source, arguments.top, liberty, pathlib.Path(arguments.out))
        parts = instances(netlist, arguments.top)
        progress("%d cells mapped" % len(parts))

        # look up the cells and trace the clock
        progress("reading %s" % liberty.name)
        cells = read_cells(liberty.read_text(), {kind for _, kind, _ in parts} | {CLOCK_BUFFER})
        clock_bit, gated_bits = clock_nets(netlist, arguments.top, arguments.clock, parts, cells)
        if not gated_bits:
            raise PowerError("no gated clock found behind %s" % arguments.clock)
        for kind, pin in loads_on(clock_bit, parts, cells):
            progress("%s reaches %s pin %s" % (arguments.clock, kind, pin))
        figures = estimate(parts, cells, clock_bit, gated_bits, arguments.vdd, arguments.frequency,
                           arguments.edge)
        progress("gated clock reaches %d pins" % figures["gated_clock_pins"])
    except (PowerError, OSError, KeyError, ValueError) as error:
        progress("logic power: %s" % error)
        return 1

    # report
    progress("Typical liberty at %.2f V and %.0f MHz, without clock wiring or data toggles. After "
             "cal_done only the clock buffer and the clock gate's inputs switch." % (
                 arguments.vdd, arguments.frequency / 1e6))
    for name in ("cells", "gate_clock_pins", "gated_clock_pins"):
        print("%s = %d" % (name, figures[name]))
    for name in ("leakage_uw", "clock_buffer_uw", "clock_gate_uw", "gated_clock_uw", "logic_power_uw",
                 "logic_power_calibrating_uw"):
        print("%s = %.4g" % (name, figures[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
