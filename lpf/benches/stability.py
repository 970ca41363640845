"""Loop gain of every integrator, buffer shunt and common-mode loop"""
import pathlib
import re
import sys

import numpy as np

from lpf import measure
from lpf.spice import SimulationError, environment, figure, read_table, run

CODES = (0, 127)
BIQUADS = ("a", "b")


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


def biquad_values(root):
    """Resistor lengths and capacitor side of each biquad, read from lpf_core"""
    text = (pathlib.Path(root) / "cells" / "lpf_core.spice").read_text()
    values = {}
    for name in BIQUADS:
        match = re.search(r"^Xbiquad_%s .*?\n\+ rin=(\S+) r1=(\S+) r2=(\S+) r3=(\S+) cap=(\S+)" % name,
                          text, re.S | re.M)
        if not match:
            raise SimulationError("lpf_core has no parameters for biquad %s" % name)
        values[name] = dict(zip(("rin", "r1", "r2", "r3", "cap"), (float(v) for v in match.groups())))
    return values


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

    def resistor(self, name, a, b, length):
        self.add("XR%s %s %s 0 sky130_fd_pr__res_high_po w=1 l=%g" % (name, a, b, length))

    def capacitor(self, name, a, b, side):
        for unit in range(1, 5):
            self.add("XC%s%d %s %s sky130_fd_pr__cap_mim_m3_1 w=%g l=%g" % (name, unit, a, b, side, side))

    def integrator(self, name, code):
        """lpf_integrator rebuilt from its parts, with its four loops broken"""
        self.add("Xota_%s vdd 0 %s_apg %s_ang %s_bp %s_bn %s_cmg vcmsense vbn vbota lpf_ota" % ((name,) * 6))
        self.add("Cw_%s_bp %s_bp 0 20f" % (name, name))
        self.add("Cw_%s_bn %s_bn 0 20f" % (name, name))
        # differential break at the amplifier inputs, capacitors kept on the source side
        self.brk("in_" + name, [("p", name + "_ap", name + "_apg", 1), ("n", name + "_an", name + "_ang", -1)])
        bits = ["vdd" if code >> index & 1 else "0" for index in range(7)]
        inverse = ["0" if code >> index & 1 else "vdd" for index in range(7)]
        for side in "pn":
            self.add("Xfollow_%s_%s vdd 0 %s_b%s %s_f%s %s_d%s %s_g%s vbn vbp lpf_follower" % (
                name, side, name, side, name, side, name, side, name, side))
            self.add("Xatt_%s_%s %s_f%s %s_att%s %s_dgnd %s %s vdd 0 lpf_attenuator" % (
                name, side, name, side, name, side, name, " ".join(bits), " ".join(inverse)))
            self.add("Cw_%s_f%s %s_f%s 0 15f" % (name, side, name, side))
            self.brk("shunt_%s_%s" % (name, side), [(side, "%s_d%s" % (name, side), "%s_g%s" % (name, side), 1)])
        self.add("Cw_%s_dgnd %s_dgnd 0 30f" % (name, name))
        self.brk("cm_" + name, [("c", name + "_dgnd", name + "_cmg", 1)])

    def biquad(self, name, drivep, driven, values, code):
        first, second = name + "1", name + "2"
        self.integrator(first, code)
        self.integrator(second, code)
        self.resistor(name + "inp", drivep, first + "_an", values["rin"])
        self.resistor(name + "inn", driven, first + "_ap", values["rin"])
        self.resistor(name + "1p", first + "_attp", first + "_an", values["r1"])
        self.resistor(name + "1n", first + "_attn", first + "_ap", values["r1"])
        self.resistor(name + "2p", first + "_attp", second + "_an", values["r2"])
        self.resistor(name + "2n", first + "_attn", second + "_ap", values["r2"])
        self.resistor(name + "3p", second + "_attn", first + "_an", values["r3"])
        self.resistor(name + "3n", second + "_attp", first + "_ap", values["r3"])
        self.capacitor(name + "1p", first + "_bp", first + "_an", values["cap"])
        self.capacitor(name + "1n", first + "_bn", first + "_ap", values["cap"])
        self.capacitor(name + "2p", second + "_bp", second + "_an", values["cap"])
        self.capacitor(name + "2n", second + "_bn", second + "_ap", values["cap"])
        for node in (first + "_an", first + "_ap", second + "_an", second + "_ap"):
            self.add("Cw_%s %s 0 30f" % (node, node))
        return second + "_attp", second + "_attn"

    def control(self):
        lines = [".control"]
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
                lines.append("ac dec 20 10k 2g")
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
            source_current = combine(plots[1], lambda side, source, load: "i(Vt_%s_%s)" % (loop, side))
            load_current = combine(plots[1], lambda side, source, load: "i(Vm_%s_%s)" % (loop, side))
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
    values = biquad_values(settings["root"])
    deck = Deck()
    deck.add("Loop gains of the filter at code %d" % code)
    deck.add(".include %s" % settings["header"])
    deck.add(".include %s" % settings["netlist"])
    deck.add("Vdd vdd 0 {vdd}")
    deck.add("Xbias vdd 0 vdd vdd vdd vdd vdd 0 vbn vbp vbota vcmref vcmsense ready lpf_bias")
    deck.add("Vcm cm 0 1.0")
    deck.add("Rsp cm inp 1k")
    deck.add("Rsn cm inn 1k")
    bits = " ".join("vdd" if code >> index & 1 else "0" for index in range(7))
    deck.add("Xinput vdd 0 inp inn ip in drivep driven idgnd %s vbn vbp lpf_buffer" % bits)
    nextp, nextn = deck.biquad("a", "drivep", "driven", values["a"], code)
    deck.biquad("b", nextp, nextn, values["b"], code)
    deck.add("Cloadp b2_fp 0 1p")
    deck.add("Cloadn b2_fn 0 1p")
    return "\n".join(deck.lines) + "\n" + deck.control() + "\n.end\n", deck.loops


def main():
    settings = environment()
    margins, common = {}, {}
    for code in CODES:
        text, loops = netlist(settings, code)
        name = "loops_%d" % code
        run(text.replace("loops.txt", name + ".txt"), name, settings["dir"])
        columns = ["hertz"] + ["%s_%s_%s" % (ratio, part, loop) for loop, _ in loops
                               for ratio in ("tv", "ia", "ib") for part in ("re", "im")]
        table = read_table(pathlib.Path(settings["dir"]) / (name + ".txt"), columns)
        for loop, _ in loops:
            voltage_ratio = table["tv_re_" + loop] + 1j * table["tv_im_" + loop]
            source_current = table["ia_re_" + loop] + 1j * table["ia_im_" + loop]
            load_current = table["ib_re_" + loop] + 1j * table["ib_im_" + loop]
            current_ratio = current_gain(source_current, load_current)
            gain = loop_gain(voltage_ratio, current_ratio)
            margin, crossing = measure.loop_phase_margin(table["hertz"], gain)
            key = "%s_code%d" % (loop, code)
            (common if loop.startswith("cm_") else margins)[key] = margin
            print("%-22s phase margin %6.1f deg at %7.2f MHz" % (key, margin, crossing / 1e6),
                  file=sys.stderr, flush=True)
    worst_loop, worst_margin = measure.worst(margins)
    worst_common, worst_common_margin = measure.worst(common)
    print("worst %s and %s" % (worst_loop, worst_common), file=sys.stderr)
    figure("pm_deg", worst_margin)
    figure("cm_pm_deg", worst_common_margin)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print("%s" % error, file=sys.stderr)
        sys.exit(1)
