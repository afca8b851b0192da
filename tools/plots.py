"""Datasheet plots from the design runs of one corner (make typical leaves them in build/signoff)."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from meas.core import loop_gain, read_table  # noqa: E402


def folder(bench, corner):
    return os.path.join("build", "signoff", f"babad.sim.{bench}", "spec", bench, corner)


def step(corner, out):
    table = read_table(os.path.join(folder("step", corner), "tran.txt"))
    time = table["scale"] * 1e9
    figure, (whole, detail) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    whole.plot(time, table["vod"], label="outp - outn")
    whole.plot(time, 2 * table["vid"], "--", label="2 (inp - inn)")
    whole.set_ylabel("V")
    whole.legend(loc="lower right")
    final = table["vod"][-1]
    detail.plot(time, (table["vod"] - final) * 1e3)
    detail.axhline(0.5, color="grey", lw=0.5)
    detail.axhline(-0.5, color="grey", lw=0.5)
    detail.set_ylim(-3, 3)
    detail.set_ylabel("error, mV (band ±0.5 mV)")
    detail.set_xlabel("ns")
    detail.set_xlim(40, 160)
    figure.suptitle(f"step -0.25 V to +0.25 V at the pins, {corner}, OTA core extracted")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "step.png"), dpi=80)


def wake(corner, out):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for name, label in (("wake.txt", "from power-down"), ("recover.txt", "outputs held at 0.1 V")):
        table = read_table(os.path.join(folder("wake", corner), name))
        axis.plot(table["scale"] * 1e9, table["vod"], label=label)
    axis.set_xlabel("ns (pd falls at 100 ns)")
    axis.set_ylabel("outp - outn, V")
    axis.set_xlim(0, 600)
    axis.legend()
    axis.set_title(f"wake-up with +0.25 V at the input, {corner}, OTA core extracted")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "wake.png"), dpi=80)


def loops(corner, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for bench, prefix, label in (("loop_dm", "dm_zero", "differential"), ("loop_cm", "cm", "common mode")):
        voltage = read_table(os.path.join(folder(bench, corner), f"{prefix}_v.txt"))
        current = read_table(os.path.join(folder(bench, corner), f"{prefix}_i.txt"))
        loop = loop_gain(voltage["va"], voltage["vb"], current["ia"], current["ib"])
        frequency = voltage["scale"]
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))))
    magnitude.axhline(0, color="grey", lw=0.5)
    magnitude.set_ylabel("loop gain, dB")
    magnitude.legend()
    phase.axhline(-180, color="grey", lw=0.5)
    phase.set_ylabel("phase, deg")
    phase.set_xlabel("Hz")
    figure.suptitle(f"loop gains by double injection, {corner}, OTA core extracted")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "loops.png"), dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    for plot in (step, wake, loops):
        plot(args.corner, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
