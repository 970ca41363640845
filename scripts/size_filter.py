#!/usr/bin/env python3
"""Resistor lengths of the biquads and the replica"""
import argparse
import math

# res_high_po at w = 1 um, typical corner (fitted from two lengths)
OHM_PER_UM = 324.8
HEAD_OHM = 380.0
# cap_mim_m3_1
FF_PER_UM2 = 2.0
FF_PER_UM = 0.154


def length(resistance):
    return (resistance - HEAD_OHM) / OHM_PER_UM


def square_side(capacitance_pf):
    a, b, c = FF_PER_UM2, 4 * FF_PER_UM, -capacitance_pf * 1000
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def group(targets, ro):
    """Drawn values for one attenuator driving several targets"""
    parallel = 1 / sum(1 / t for t in targets.values())
    return {name: t * (1 - ro / parallel) for name, t in targets.items()}, parallel


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fc", type=float, default=600e3)
    parser.add_argument("--code", type=int, default=59, help="calibrated code at typical")
    parser.add_argument("--af", type=float, default=0.981, help="follower gain")
    parser.add_argument("--ro", type=float, default=4100.0, help="attenuator output resistance")
    parser.add_argument("--gain", type=float, default=10 ** (10 / 20))
    parser.add_argument("--tclk", type=float, default=62.5e-9)
    parser.add_argument("--cycles", type=int, default=12)
    parser.add_argument("--fraction", type=float, default=0.5, help="reference divider fraction")
    # Measured trim: with the resistors from the element values the calibration path settled
    # at code 74 at tt; scaled by alpha(59)/alpha(74) it settled at 53; this is the product.
    parser.add_argument("--replica-trim", type=float,
                        default=(0.45 + 59 / 256) / (0.45 + 74 / 256) * (0.45 + 59 / 256) / (0.45 + 53 / 256),
                        help="scale of the replica resistors")
    args = parser.parse_args()

    alpha = 0.45 + args.code / 256
    omega = 2 * math.pi * args.fc
    q_a = 1 / (2 * math.cos(math.pi / 8))
    q_b = 1 / (2 * math.cos(3 * math.pi / 8))
    c_a, c_b = 8e-12, 6e-12
    t_a = alpha * args.af / (omega * c_a)
    t_b = alpha * args.af / (omega * c_b)

    # the output follower's gain is part of the 10 dB
    stages = {
        "input": {"rin_a": t_a * args.af / args.gain},
        "a_first": {"r1_a": q_a * t_a, "r2_a": t_a},
        "a_second": {"r3_a": t_a, "rin_b": t_b},
        "b_first": {"r1_b": q_b * t_b, "r2_b": t_b},
        "b_second": {"r3_b": t_b},
    }

    # replica: balance at the divider fraction after N cycles
    x = -math.log(1 - args.fraction)
    tau = args.cycles * args.tclk / x
    t_replica = tau * alpha * args.af / c_a * args.replica_trim
    parallel_a_first = 1 / (1 / (q_a * t_a) + 1 / t_a)
    dummy = 1 / (1 / parallel_a_first - 1 / t_replica)
    stages["replica_input"] = {"rin_r": t_replica, "rdummy_in": dummy}
    stages["replica_integrator"] = {"rf_r": t_replica, "rdummy_f": dummy}

    print("alpha %.4f, Q %.4f and %.4f, tau %.1f ns (omega0 tau %.3f)" % (
        alpha, q_a, q_b, tau * 1e9, tau * omega))
    print("unit capacitor sides: 8 pF/4 -> %.2f um, 6 pF/4 -> %.2f um" % (
        square_side(2.0), square_side(1.5)))
    for stage, targets in stages.items():
        drawn, parallel = group(targets, args.ro)
        for name, value in drawn.items():
            print("%-18s %-10s target %8.0f  drawn %8.0f Ohm  l = %7.2f um  (parallel %6.0f)" % (
                stage, name, targets[name], value, length(value), parallel))


if __name__ == "__main__":
    main()
