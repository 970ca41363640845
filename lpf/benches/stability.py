"""Loop gain of every integrator, buffer shunt and common-mode loop"""
import pathlib
import re
import sys

import numpy as np

from lpf import measure
from lpf.benches.common import calibrate, report_calibration
from lpf.spice import SimulationError, environment, figure, read_ascii_raw, read_table, run


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's two injections, T = (Tv Ti - 1) / (Tv + Ti + 2)

    Tv = -v(source side) / v(load side) with the voltage injected in series, and
    Ti = i(into source side) / i(into load side) with the current injected at the break.
    """
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    finite = np.isfinite(current_ratio)
    safe = np.where(finite, current_ratio, 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = (voltage_ratio * safe - 1) / (voltage_ratio + safe + 2)
    return np.where(finite, gain, voltage_ratio)


def current_gain(source_current, load_current):
    """Ti = ia / ib, infinite where the load side draws no current (an ideal gate)"""
    source_current = np.asarray(source_current, dtype=complex)
    load_current = np.asarray(load_current, dtype=complex)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = source_current / load_current
    return np.where(load_current == 0, np.inf, ratio)


INTEGRATOR_PORTS = ("vdd vss inp inn outp outn followp follown attp attn dgnd cmsense drainp gatep "
                    "drainn gaten vcmsense code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota").split()
BUFFER_PORTS = ("vdd vss inp inn followp follown attp attn dgnd drainp gatep drainn gaten "
                "code0 code1 code2 code3 code4 code5 code6 vbn vbp").split()
FOLLOWER_PORTS = "vdd vss in out drain gate vbn vbp".split()
SWEEP = (10, 100e3, 2e9)
LEAST_GAIN = 3
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "m": 4, "d": 2}


def subcircuit(root, path, name):
    """Ports and joined body lines of one subcircuit in a level file"""
    lines = []
    for line in (pathlib.Path(root) / path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1] == name:
            ports = [field for field in fields[2:] if "=" not in field]
            body = []
            for inner in lines[index + 1:]:
                if inner.lower().startswith(".ends"):
                    return ports, body
                body.append(inner)
    raise SimulationError("%s defines no subcircuit %s" % (path, name))


class Deck:
    """Netlist with a break at each loop and the injections that measure it"""

    def __init__(self):
        self.lines = []
        self.loops = []

    def add(self, line):
        self.lines.append(line)

    def brk(self, loop, pairs):
        """Break a loop at each (side, source node, load node, sign) of pairs"""
        # source side -- Vt -- junction -- Vm -- load side, current injected at the junction
        for side, source, load, _ in pairs:
            junction = "j_%s_%s" % (loop, side)
            self.add("Vt_%s_%s %s %s dc 0 ac 0" % (loop, side, junction, source))
            self.add("Vm_%s_%s %s %s dc 0" % (loop, side, junction, load))
            self.add("It_%s_%s 0 %s dc 0 ac 0" % (loop, side, junction))
        self.loops.append((loop, pairs))

    def flatten(self, root, path, name, prefix, connections, tags):
        """Place a level's contents at the top, breaking the loops of its amplifiers

        connections maps the level's ports to top nodes; tags names the loops of each
        lpf_integrator and lpf_buffer instance, by instance name.
        """
        ports, body = subcircuit(root, path, name)
        missing = [port for port in ports if port not in connections]
        if missing:
            raise SimulationError("no connection for %s of %s" % (", ".join(missing), name))

        def node(text):
            if text in connections:
                return connections[text]
            return text if text == "0" else prefix + text

        for line in body:
            fields = line.split()
            kind = fields[0][0].lower()
            if kind == "x":
                model = [field for field in fields[1:] if "=" not in field][-1]
                nodes = [node(field) for field in fields[1:] if "=" not in field][:-1]
                extra = [field for field in fields[1:] if "=" in field]
                if model in ("lpf_integrator", "lpf_buffer"):
                    nodes = self.broken(model, nodes, tags.get(fields[0], prefix + fields[0]))
                elif model == "lpf_follower":
                    nodes = self.follower(nodes, tags.get(fields[0], prefix + fields[0]))
                self.add(" ".join(["X" + prefix + fields[0][1:]] + nodes + [model] + extra))
            elif kind in NODE_COUNT:
                count = NODE_COUNT[kind]
                nodes = [node(field) for field in fields[1:1 + count]]
                self.add(" ".join([fields[0][0] + prefix + fields[0][1:]] + nodes + fields[1 + count:]))
            else:
                raise SimulationError("%s: cannot place the line %s" % (name, line))

    def broken(self, model, nodes, tag):
        """An amplifier's port nodes with its loops broken at them"""
        ports = INTEGRATOR_PORTS if model == "lpf_integrator" else BUFFER_PORTS
        if len(nodes) != len(ports):
            raise SimulationError("%s has %d ports, not %d" % (model, len(nodes), len(ports)))
        at = {port: index for index, port in enumerate(ports)}
        nodes = list(nodes)

        def cut(port):
            load = "%s_%s_open" % (tag, port)
            source = nodes[at[port]]
            nodes[at[port]] = load
            return source, load

        if model == "lpf_integrator":
            # differential break at the amplifier inputs, capacitors kept on the source side
            inp, inn = cut("inp"), cut("inn")
            self.brk("in_" + tag, [("p", inp[0], inp[1], 1), ("n", inn[0], inn[1], -1)])
            source, load = cut("cmsense")
            self.brk("cm_" + tag, [("c", source, load, 1)])
        for side in "pn":
            drain = nodes[at["drain" + side]]
            if nodes[at["gate" + side]] != drain:
                raise SimulationError("%s: the %s shunt loop is not closed at the level" % (tag, side))
            source, load = cut("gate" + side)
            self.brk("shunt_%s_%s" % (tag, side), [(side, source, load, 1)])
        return nodes

    def follower(self, nodes, tag):
        """A follower's port nodes with the shunt loop that its level ties broken at the gate"""
        if len(nodes) != len(FOLLOWER_PORTS):
            raise SimulationError("lpf_follower has %d ports, not %d" % (len(nodes), len(FOLLOWER_PORTS)))
        at = {port: index for index, port in enumerate(FOLLOWER_PORTS)}
        nodes = list(nodes)
        source = nodes[at["drain"]]
        if nodes[at["gate"]] != source:
            raise SimulationError("%s: the shunt loop is not closed at the level" % tag)
        load = "%s_gate_open" % tag
        nodes[at["gate"]] = load
        self.brk("shunt_" + tag, [("s", source, load, 1)])
        return nodes

    def control(self):
        """Two injections a loop, and the ratios that give each loop gain"""
        lines = [".control"]
        saved = []
        for loop, pairs in self.loops:
            for side, source, load, _ in pairs:
                saved += ["v(%s)" % source, "v(%s)" % load, "vt_%s_%s#branch" % (loop, side),
                          "vm_%s_%s#branch" % (loop, side)]
        # keep only the injection nodes, because a plot of every node per run fills memory
        lines.append("save " + " ".join(saved))
        ratios = []
        results = []
        run = 0
        for loop, pairs in self.loops:
            amplitude = 1.0 / len(pairs)
            plots = []
            for kind in ("Vt", "It"):
                for side, _, _, sign in pairs:
                    # one parameter an alter line: a second one on the same line is dropped
                    lines.append("alter %s_%s_%s acmag=%g" % (kind, loop, side, amplitude))
                    lines.append("alter %s_%s_%s acphase=%d" % (kind, loop, side, 0 if sign > 0 else 180))
                lines.append("ac dec %d %g %g" % SWEEP)
                run += 1
                plots.append("ac%d" % run)
                for side, _, _, _ in pairs:
                    lines.append("alter %s_%s_%s acmag=0" % (kind, loop, side))

            def combine(plot, vector):
                text = ""
                for side, source, load, sign in pairs:
                    term = "%s.%s" % (plot, vector(side, source, load))
                    text += (" - " if sign < 0 else (" + " if text else "")) + term
                return "(" + text.strip() + ")"
            source_voltage = combine(plots[0], lambda side, source, load: "v(%s)" % source)
            load_voltage = combine(plots[0], lambda side, source, load: "v(%s)" % load)
            source_current = combine(plots[1], lambda side, source, load: "vt_%s_%s#branch" % (loop, side))
            load_current = combine(plots[1], lambda side, source, load: "vm_%s_%s#branch" % (loop, side))
            ratios.append("let tv_%s = -%s/%s" % (loop, source_voltage, load_voltage))
            ratios.append("let ia_%s = %s" % (loop, source_current))
            ratios.append("let ib_%s = %s" % (loop, load_current))
            for ratio in ("tv", "ia", "ib"):
                ratios.append("let %s_re_%s = real(%s_%s)" % (ratio, loop, ratio, loop))
                ratios.append("let %s_im_%s = imag(%s_%s)" % (ratio, loop, ratio, loop))
                results += ["%s_re_%s" % (ratio, loop), "%s_im_%s" % (ratio, loop)]
        # every analysis has its own plot, so the ratios are formed in the last one
        lines += ratios
        lines.append("let hertz = real(frequency)")
        lines.append("set wr_singlescale")
        lines.append("set wr_vecnames")
        lines.append("wrdata loops.txt hertz " + " ".join(results))
        lines.append(".endc")
        return "\n".join(lines)


def netlist(settings, code):
    """The filter, bias and replica at one code, every loop broken, and the list of loops"""
    root = settings["root"]
    deck = Deck()
    deck.add(".include %s" % settings["header"])
    deck.add(".include %s" % settings["netlist"])
    deck.add("Vdd vdd 0 {vdd}")

    # ideal code pins, since the code decoders are not part of any loop
    for index in range(7):
        deck.add("Vcode%d code%d 0 dc %g" % (index, index, settings["vdd"] if code >> index & 1 else 0))

    # bias placed flat, so that the vcmsense follower loop that it ties can be broken
    deck.flatten(root, "cells/lpf_bias.spice", "lpf_bias", "bias_",
                 {"vdd": "vdd", "vss": "0", "en": "vdd", "code2": "code2", "code3": "code3", "code4": "code4",
                  "code5": "code5", "code6": "code6", "vbn": "vbn", "vbp": "vbp", "vbota": "vbota",
                  "vcmref": "vcmref", "vcmsense": "vcmsense", "ready": "ready"},
                 {"Xsense": "sense"})
    pins = ["code%d" % index for index in range(7)]
    common = {"vdd": "vdd", "vss": "0", "vcmsense": "vcmsense", "vbn": "vbn", "vbp": "vbp", "vbota": "vbota"}
    common.update({name: name for name in pins})

    # input from a 1 kOhm source a side, into the input buffer
    deck.add("Vcm cm 0 1.0")
    deck.add("Rsp cm inp 1k")
    deck.add("Rsn cm inn 1k")
    nodes = ["vdd", "0", "inp", "inn", "inputp", "inputn", "drivep", "driven", "inputdgnd",
             "ishuntp", "ishuntp", "ishuntn", "ishuntn"] + pins + ["vbn", "vbp"]
    deck.add(" ".join(["Xinput"] + deck.broken("lpf_buffer", nodes, "input") + ["lpf_buffer"]))

    # both biquads, their integrators broken at their own ports
    deck.flatten(root, "cells/lpf_biquad_a.spice", "lpf_biquad_a", "a_",
                 dict(common, inp="drivep", inn="driven", outp="middlep", outn="middlen", attp="attp", attn="attn"),
                 {"Xfirst": "a1", "Xsecond": "a2"})
    deck.flatten(root, "cells/lpf_biquad_b.spice", "lpf_biquad_b", "b_",
                 dict(common, inp="attp", inn="attn", outp="outp", outn="outn", attp="lastp", attn="lastn"),
                 {"Xfirst": "b1", "Xsecond": "b2"})
    deck.add("Cloadp outp 0 1p")
    deck.add("Cloadn outn 0 1p")

    # replica enabled and integrating a positive step
    deck.flatten(root, "cells/lpf_replica.spice", "lpf_replica", "r_",
                 dict(common, enable="vdd", reset="0", step="vdd", negative="0", strobe="0", decision="decision"),
                 {"Xinput": "replica_input", "Xintegrator": "replica"})
    # KLU, which sweeps the whole filter about twice as fast as the sparse solver
    deck.add(".options klu")
    return deck


def nodesets(settings, deck, code):
    """Node voltages of the deck's operating point, as .nodeset lines

    Every ac analysis solves its own operating point from scratch, which takes gmin stepping
    and most of the run time at codes away from 0. Seeded with the first solution it takes a
    few iterations. Nodes set by a voltage source (the supply, the code pins and the junction
    at each break) are left out, because KLU refuses a nodeset on them.
    """
    name = "operating_point_%d" % code
    text = "\n".join(["Operating point at code %d" % code] + deck.lines) + \
        "\n.control\nop\nset filetype=ascii\nwrite %s.raw\n.endc\n.end\n" % name
    run(text, name, settings["dir"])
    vectors = read_ascii_raw(pathlib.Path(settings["dir"]) / (name + ".raw"))
    held = {"vdd", "cm"} | {"code%d" % index for index in range(7)}
    lines = []
    for vector, values in vectors.items():
        match = re.fullmatch(r"v\((.*)\)", vector)
        if not match or "#" in vector:
            continue
        node = match.group(1)
        if node in held or node.startswith("j_"):
            continue
        lines.append(".nodeset v(%s)=%.9g" % (node, values[0]))
    if len(lines) < 100:
        raise SimulationError("%s.raw holds only %d node voltages" % (name, len(lines)))
    return lines


def margins_at(settings, code):
    """Phase margin of every loop at one code, keyed by loop and code"""
    deck = netlist(settings, code)
    seeds = nodesets(settings, deck, code)
    name = "loops_%d" % code
    text = "\n".join(["Loop gains of the filter at code %d" % code] + deck.lines + seeds) + "\n" + \
        deck.control() + "\n.end\n"
    run(text, name, settings["dir"], minutes=15)
    table = pathlib.Path(settings["dir"]) / "loops.txt"
    columns = ["hertz"] + ["%s_%s_%s" % (ratio, part, loop) for loop, _ in deck.loops
                           for ratio in ("tv", "ia", "ib") for part in ("re", "im")]
    table = read_table(table, columns)
    (pathlib.Path(settings["dir"]) / "loops.txt").rename(pathlib.Path(settings["dir"]) / (name + ".txt"))
    hertz = table["hertz"]
    margins = {}
    for loop, _ in deck.loops:
        voltage_ratio = table["tv_re_" + loop] + 1j * table["tv_im_" + loop]
        source_current = table["ia_re_" + loop] + 1j * table["ia_im_" + loop]
        load_current = table["ib_re_" + loop] + 1j * table["ib_im_" + loop]
        gain = loop_gain(voltage_ratio, current_gain(source_current, load_current))
        margin, crossing = measure.loop_phase_margin(hertz, gain)
        magnitude = np.abs(gain)
        crossings = int(np.count_nonzero(np.diff(np.sign(magnitude - 1))))
        key = "%s_code%d" % (loop, code)
        print("%-34s |T| %5.1f dB %6.1f deg at %3.0f kHz, %d unity crossings, first at %6.1f MHz, "
              "phase margin %5.1f deg" % (key, 20 * np.log10(magnitude[0]), np.degrees(np.angle(gain[0])),
                                          hertz[0] / 1e3, crossings, crossing / 1e6, margin),
              file=sys.stderr, flush=True)

        # refuse a loop that was never closed or that crosses unity again above the first
        if magnitude[0] < LEAST_GAIN:
            raise measure.MeasureError("%s: |T| is only %.1f dB at %.0f kHz" % (
                key, 20 * np.log10(magnitude[0]), hertz[0] / 1e3))
        if crossings != 1:
            raise measure.MeasureError("%s: |T| crosses unity %d times" % (key, crossings))
        margins[key] = margin
    return margins


def main():
    settings = environment()
    calibration = calibrate(settings)
    report_calibration(calibration)
    code = calibration["code"]

    # the OTA reference switches every four codes, so the top of the step is measured too
    codes = [code] if code | 3 == code else [code, code | 3]
    margins = {}
    for each in codes:
        margins.update(margins_at(settings, each))
    differential = {key: value for key, value in margins.items() if not key.startswith("cm_")}
    common = {key: value for key, value in margins.items() if key.startswith("cm_")}
    worst_loop, worst_margin = measure.worst(differential)
    worst_common, worst_common_margin = measure.worst(common)
    print("worst %s and %s" % (worst_loop, worst_common), file=sys.stderr)
    figure("loops", len(margins))
    figure("pm_deg", worst_margin)
    figure("cm_pm_deg", worst_common_margin)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print("%s" % error, file=sys.stderr)
        sys.exit(1)
