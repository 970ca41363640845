"""Decks shared by the command benches"""
import pathlib
import re
import sys

from lpf import measure
from lpf.spice import figure, read_table, run

LEVELS = ["cells/lpf_replica.spice", "cells/lpf_biquad_a.spice", "cells/lpf_biquad_b.spice", "cells/lpf_core.spice",
          "cells/lpf_logic.spice", "cells/lpf_top.spice"]
# off the clock grid, because a run that ends on an edge stops with a tiny timestep
CALIBRATION_END = 61.97e-6
SEARCH_FIGURES = ("search_positive", "search_negative", "ready_to_done_cycles")


def preamble(settings, title):
    """Title, models, corner, leaf cells and the levels above them"""
    lines = [title, ".include %s" % settings["header"], ".include %s" % settings["netlist"]]

    # inline the levels, because ngspice does not expand $ROOT in the logic's model path
    for level in LEVELS:
        text = (pathlib.Path(settings["root"]) / level).read_text()
        lines.append(text.replace("$ROOT", settings["root"]))
    return "\n".join(lines) + "\n"


def calibrate(settings):
    """Run the calibration path from enable to cal_done and read its code

    The path (bias, replica, comparator and logic) is simulated apart from the filter that
    is measured afterwards, so a mismatch sample draws the bias twice, which is conservative.
    The filter's mirror gates and code inputs are kept as loads on the bias and code lines.
    """
    deck = preamble(settings, "Calibration run") + f"""
Vdd vdd 0 {{vdd}}
Ven en_source 0 PWL(0 0 1u 0 1.001u {{vdd}})
Ren en_source en 1k
Vclock_control clock_control 0 0
Aclock clock_control clock_event reference_clock
.model reference_clock d_osc cntl_array=[-1 1] freq_array=[16e6 16e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
Aclock_driver [clock_event] [clk_source] clock_driver
.model clock_driver dac_bridge out_low=0 out_high={{vdd}} t_rise=1n t_fall=1n
Rclk clk_source clk 50
Xbias vdd 0 en code2 code3 code4 code5 code6 vbn vbp vbota vcmref vcmsense ready lpf_bias
Xreplica vdd 0 replica_enable replica_reset step negative strobe decision vcmsense
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota lpf_replica
Xlogic vdd 0 clk en ready decision code0 code1 code2 code3 code4 code5 code6
+ cal_done replica_enable replica_reset step negative strobe lpf_logic
Cfilter_vbn vbn 0 3p
Cfilter_vbp vbp vdd 3p
Cfilter_vbota vbota vdd 3p
Cfilter_code0 code0 0 100f
Cfilter_code1 code1 0 100f
Cfilter_code2 code2 0 100f
Cfilter_code3 code3 0 100f
Cfilter_code4 code4 0 100f
Cfilter_code5 code5 0 100f
Cfilter_code6 code6 0 100f
* KLU factors this transient about 15 % faster than the default solver and gives the same code
.options klu
.control
save v(cal_done) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 31n {CALIBRATION_END}
set wr_singlescale
set wr_vecnames
wrdata calibration.txt v(cal_done) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
"""
    deck = deck.replace("$ROOT", settings["root"])
    log = run(deck, "calibration", settings["dir"])
    bits = ["v(code%d)" % index for index in range(6, -1, -1)]
    table = read_table(pathlib.Path(settings["dir"]) / "calibration.txt", ["time", "v(cal_done)"] + bits)
    measure.first_crossing(table["time"], table["v(cal_done)"], 0.5 * settings["vdd"])
    code = measure.code_at(table["time"], [table[bit] for bit in bits], table["time"][-1], settings["vdd"])
    result = {"code": code}
    result.update(search_results(log))
    return result


def search_results(log):
    """Both search results and the clock cycles from ready to cal_done, as the logic prints them"""
    found = {}
    for name in SEARCH_FIGURES:
        values = re.findall(r"lpf_sar: %s = (-?\d+)" % name, log)
        if len(values) != 1:
            raise measure.MeasureError("the logic printed %s %d times, not once" % (name, len(values)))
        found[name] = int(values[0])
    return found


def report_calibration(calibration):
    """Print the calibration figures that every calibrated bench carries"""
    print("calibrated code %d, searches %d and %d, %d cycles" % (
        calibration["code"], calibration["search_positive"], calibration["search_negative"],
        calibration["ready_to_done_cycles"]), file=sys.stderr, flush=True)
    figure("code", calibration["code"])
    for name in SEARCH_FIGURES:
        figure(name, calibration[name])


def code_sources(code):
    """Code pins held by standard-cell buffers from the supply rails"""
    lines = []
    for index in range(7):
        level = "vdd" if code >> index & 1 else "0"
        lines.append("Xcode%d %s 0 0 vdd vdd code%d sky130_fd_sc_hd__buf_2" % (index, level, index))
    return "\n".join(lines)


def core_instance(vcm, source_ac=""):
    """lpf_core with its input from a 1 kOhm source a side and 1 pF loads"""
    return f"""
Vdd vdd 0 {{vdd}} {source_ac}
Ven en 0 {{vdd}}
Vcm cm 0 {vcm}
Xdut vdd 0 en inp inn outp outn code0 code1 code2 code3 code4 code5 code6
+ off reset off off off decision ready lpf_core
Roff off 0 1k
Rreset reset vdd 1k
Cloadp outp 0 1p
Cloadn outn 0 1p
"""
