# ============================================================================
# doc/plots.py  datasheet plots from sign-off and DOE runs
# ============================================================================
"""python3 doc/plots.py FUNCTION_RUN_FOLDER DOE_FOLDER writes doc/function.png
and doc/doe.png."""

import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.waveforms import load

OUT = pathlib.Path(__file__).resolve().parent


def function_plot(folder):
    wave = load(pathlib.Path(folder) / "function.dat")
    time = wave["time"] * 1e9
    figure, axes = plt.subplots(4, 1, figsize=(8, 6.5), sharex=True)

    axes[0].plot(time, wave["clk"], color="black")
    axes[0].set_ylabel("clk (V)")

    for row in range(16):
        if wave[f"wl{row}"].max() > 0.5:
            axes[1].plot(time, wave[f"wl{row}"], label=f"wl{row}")
    axes[1].legend(loc="upper right", fontsize=7, ncol=4)
    axes[1].set_ylabel("wordline (V)")

    for name in ("pch_b", "done", "sae"):
        axes[2].plot(time, wave[name], label=name)
    axes[2].legend(loc="upper right", fontsize=7, ncol=3)
    axes[2].set_ylabel("timing (V)")

    for bit in (0, 1):
        axes[3].plot(time, wave[f"dout{bit}"], label=f"dout{bit}")
    axes[3].legend(loc="upper right", fontsize=7)
    axes[3].set_ylabel("dout (V)")
    axes[3].set_xlabel("time (ns)")

    figure.suptitle("Whole-macro write and read-back, schematic, tt, 1.8 V, 27 C", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "function.png", dpi=90)


def doe_plot(folder):
    result = json.loads((pathlib.Path(folder) / "doe.json").read_text())
    titles = {"leakage": "leakage (pA)", "snm": "read SNM (mV)", "read": "read current (uA)"}
    scales = {"leakage": 1e12, "snm": 1e3, "read": 1e6}
    figure, axes = plt.subplots(1, 3, figsize=(9, 3))
    labels = [f"M{k}" for k in range(1, 8)]
    for axis, name in zip(axes, ("leakage", "snm", "read")):
        effects = [x * scales[name] for x in result["fits"][name][1:]]
        axis.bar(labels, effects, color="tab:blue")
        axis.set_title(titles[name], fontsize=9)
        axis.axhline(0, color="black", linewidth=0.5)
        if name == "leakage":
            axis.set_yscale("symlog", linthresh=10)
    figure.suptitle(f"Main effects of a low-threshold device, L8 with fold-over; chosen cell {result['choice_code']}",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "doe.png", dpi=90)


if __name__ == "__main__":
    function_plot(sys.argv[1])
    doe_plot(sys.argv[2])
