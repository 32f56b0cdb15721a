#!/usr/bin/env python3
"""Hand calculation of match, reflection and bandwidth."""

import argparse
import cmath
import math

N = 8
GAMMA = N / math.pi ** 2 * math.sin(math.pi / N) ** 2
RS = 50.0
F_LO = 1e9
SINC = math.sin(math.pi / N) / (math.pi / N)

# corner scale factors: rppd, cmim, gate oxide capacitance, switch resistance
CORNERS = {
    "tt": dict(res=1.00, cmim=1.00, cox=1.00, rsw=4.2),
    "slow_cold": dict(res=1.10, cmim=1.10, cox=0.96, rsw=6.0),
    "slow_hot": dict(res=1.10, cmim=1.10, cox=0.96, rsw=7.5),
    "fast_cold": dict(res=0.90, cmim=0.90, cox=1.04, rsw=3.0),
}


def design(args):
    return dict(a0=args.a0, rf=args.rf, rx=args.rx, c_rf=args.c_rf, c_mim=args.c_mim,
                c_inv=args.c_inv, f_p=args.f_p, f_out=args.f_out, g_rec=args.g_rec)


def path_admittance(d, c, offset):
    """Admittance at one baseband node for a tone at f_LO + offset."""
    w = 2 * math.pi * offset
    w_p = 2 * math.pi * d["f_p"] / (c["res"] * c["cox"])
    rf = d["rf"] * c["res"]
    rx = d["rx"] * c["res"]
    c_bb = d["c_mim"] * c["cmim"] + d["c_inv"] * c["cox"]
    gain = d["a0"] / (1 + 1j * w / w_p)
    # Rx from path k-2 sees -j times the node for the I/Q sequence
    y_rx = (1 - 1j * gain) / rx
    return (1 + gain) / rf + 1j * w * c_bb + y_rx, gain


def channel(d, c, offset):
    """Input impedance, reflection and antenna-to-I gain at one offset."""
    y_bb, gain = path_admittance(d, c, offset)
    z_sh = N * GAMMA / (1 - N * GAMMA) * (RS + c["rsw"])
    z_bank = GAMMA / y_bb
    z_path = c["rsw"] + z_bank * z_sh / (z_bank + z_sh)
    y_in = 1 / z_path + 1j * 2 * math.pi * (F_LO + offset) * d["c_rf"]
    z_in = 1 / y_in
    s11 = (z_in - RS) / (z_in + RS)

    # antenna voltage is half the EMF
    v_rf = 2 * z_in / (z_in + RS)
    v_switch = v_rf * (z_path - c["rsw"]) / z_path
    v_bb = SINC * v_switch
    f_out = d["f_out"] / c["res"]
    out = (N / 2) * v_bb * gain * d["g_rec"] / (1 + 1j * offset / f_out)
    return z_in, s11, out


def db(x):
    return 20 * math.log10(abs(x))


def table(d):
    rows = []
    for name, c in CORNERS.items():
        s11 = max(db(channel(d, c, f)[1]) for f in (5e6, -5e6))
        refl = db(channel(d, c, 200e6)[1])
        g5 = {s: db(channel(d, c, s * 5e6)[2]) for s in (1, -1)}
        g20 = {s: db(channel(d, c, s * 20e6)[2]) - g5[s] for s in (1, -1)}
        rows.append((name, s11, refl, g5[1], g20[1], g20[-1]))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--a0", type=float, default=7.0)
    parser.add_argument("--rf", type=float, default=3200.0)
    parser.add_argument("--rx", type=float, default=9000.0)
    parser.add_argument("--c-rf", type=float, default=1.0e-12)
    parser.add_argument("--c-mim", type=float, default=15e-12)
    parser.add_argument("--c-inv", type=float, default=25e-12)
    parser.add_argument("--f-p", type=float, default=30e6)
    parser.add_argument("--f-out", type=float, default=150e6)
    parser.add_argument("--g-rec", type=float, default=1.6)
    d = design(parser.parse_args())
    print(f"gamma = {GAMMA:.4f}")
    print("corner      S11 worst side  refl 200M  gain 5M  rel 20M (+)  rel 20M (-)")
    for name, s11, refl, g5, r20p, r20m in table(d):
        print(f"{name:10s}  {s11:14.1f}  {refl:9.2f}  {g5:7.1f}  {r20p:11.2f}  {r20m:11.2f}")


if __name__ == "__main__":
    main()
