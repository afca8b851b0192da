"""Datasheet plots of one corner from the run folders that signoff run leaves."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from meas.core import loop_gain, read_table  # noqa: E402


def folder(runs, bench, corner):
    return os.path.join(runs, "spec", bench, corner)


def closed_loop(runs, corner, out):
    table = read_table(os.path.join(folder(runs, "closed_loop", corner), "ac.txt"))
    response = table["vod"] / table["vid"]
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.semilogx(table["scale"], 20 * np.log10(np.abs(response)))
    axis.axhline(20 * np.log10(2) - 3, color="grey", lw=0.5)
    axis.set_xlabel("Hz")
    axis.set_ylabel("(outp - outn) / (inp - inn), dB")
    axis.set_ylim(-20, 12)
    axis.set_title(f"closed-loop response, {corner}, OTA core extracted")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "closed_loop.png"), dpi=80)


def step(runs, corner, out):
    table = read_table(os.path.join(folder(runs, "step", corner), "tran.txt"))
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


def wake(runs, corner, out):
    figure, (output, control) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=(2, 1))
    for name, label in (("wake.txt", "from power-down"), ("recover.txt", "outputs held at 0.1 V")):
        table = read_table(os.path.join(folder(runs, "wake", corner), name))
        output.plot(table["scale"] * 1e9, table["vod"], label=label)
    control.plot(table["scale"] * 1e9, table["pd"], label="pd")
    control.plot(table["scale"] * 1e9, table["ready"], label="ready")
    output.set_ylabel("outp - outn, V")
    output.legend()
    control.set_ylabel("V")
    control.set_xlabel("ns")
    control.legend(loc="center right")
    figure.suptitle(f"wake-up at +0.25 V input, pd and ready from the controller, {corner}")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "wake.png"), dpi=80)


def loops(runs, corner, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for bench, prefix, label in (("loop_dm", "dm_zero", "differential"), ("loop_cm", "cm", "common mode")):
        voltage = read_table(os.path.join(folder(runs, bench, corner), f"{prefix}_v.txt"))
        current = read_table(os.path.join(folder(runs, bench, corner), f"{prefix}_i.txt"))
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
    parser.add_argument("--runs", default=os.path.join("build", "signoff", "babad"),
                        help="output folder of signoff run or signoff sim --out")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    for plot in (closed_loop, step, wake, loops):
        plot(args.runs, args.corner, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
