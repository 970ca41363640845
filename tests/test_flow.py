"""Report parsing of the routed flow"""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow", ROOT / "scripts" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

SLACKS = """OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
worst slack max 29.1182
worst slack min -0.0131
"""

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 29.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
[INFO DRT-0199]   Number of violations = 0.
"""

DRC_REPORT = """violation type: Short
	srcs: net:_101_ net:_102_
	bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer met1
violation type: Metal Spacing
	srcs: net:_103_ net:VPWR
	bbox = ( 11.1, 21.2 ) - ( 11.3, 21.4) on Layer met2
violation type: Short
	srcs: net:_104_ net:_105_
	bbox = ( 12.1, 22.2 ) - ( 12.3, 22.4) on Layer met1
"""

POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.342272e-07 0.000000e+00 6.398359e-10 4.348670e-07  32.0%
Combinational        0.000000e+00 0.000000e+00 7.520840e-10 7.520840e-10   0.1%
Clock                3.019935e-07 6.214231e-07 5.804380e-11 9.234746e-07  67.9%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                7.362207e-07 6.214231e-07 1.449965e-09 1.359094e-06 100.0%
                            54.2%        45.7%         0.1%
"""


# slacks

def test_setup_and_hold_in_order_with_sign():
    print("parsing a typed-in worst slack report", flush=True)
    assert flow.worst_slacks(SLACKS) == (29.1182, -0.0131)


def test_slack_report_missing_hold():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("worst slack max 29.1182\n")


@pytest.mark.parametrize("text", ["", "worst slack max INF\nworst slack min 0.1\n",
                                  "worst slack max 1.0\nworst slack min 1.0.2\n",
                                  SLACKS + "worst slack min 0.5\n"])
def test_slack_report_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


# routing

def test_route_count_before_completion():
    print("parsing a typed-in detailed-route log", flush=True)
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_LOG, "")
    assert flow.route_violations(ROUTE_LOG, DRC_REPORT) == 3


def test_route_clean():
    log = ROUTE_LOG.replace("= 3.", "= 0.")
    assert flow.route_violations(log, "") == 0


@pytest.mark.parametrize("log", ["", "[INFO DRT-0199]   Number of violations = 0.\n",
                                 "[INFO DRT-0198] Complete detail routing.\n",
                                 "[INFO DRT-0199]   Number of violations = none.\n"
                                 "[INFO DRT-0198] Complete detail routing.\n"])
def test_route_log_missing_or_unfinished(log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(log, "")


# power

def test_total_power():
    print("parsing a typed-in power report", flush=True)
    assert flow.total_power_w(POWER) == pytest.approx(1.359094e-06, rel=1e-9)


@pytest.mark.parametrize("text", ["", POWER.replace("Total                7.36", "Total                x.36"),
                                  POWER.replace("1.359094e-06 100.0%", "2.359094e-06 100.0%"),
                                  POWER + POWER])
def test_power_report_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.total_power_w(text)
