#!/usr/bin/env python3
# ==============================================================================
# plots.py    Datasheet plots from the last sign-off run
# ==============================================================================
# Reads the records that `signoff run signoff/qvco.toml` leaves under
# build/signoff/qvco/spec, where qcore is extracted, and writes small PNG files
# to doc/plots.

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import tuning  # noqa: E402
from measure.waves import read_table  # noqa: E402

RUNS = "build/signoff/qvco/spec"
OUT = "doc/plots"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def startup_plot():
    table = read_table(f"{RUNS}/startup/tt_code_2/startup.dat")
    time = table["time"] * 1e9
    tank_i = table["v(xdut.ip)"] - table["v(xdut.in)"]
    tank_q = table["v(xdut.qp)"] - table["v(xdut.qn)"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5))
    upper.plot(time, tank_i, linewidth=0.4, label="tank I")
    upper.plot(time, tank_q, linewidth=0.4, label="tank Q")
    upper.set_xlabel("time after en (ns)")
    upper.set_ylabel("differential (V)")
    upper.legend(loc="lower right")
    window = (time > 190) & (time < 192)
    for name in ("v(out_ip)", "v(out_qp)", "v(out_in)", "v(out_qn)"):
        lower.plot(time[window], table[name][window], label=name[2:-1])
    lower.set_xlabel("time after en (ns)")
    lower.set_ylabel("output (V)")
    lower.legend(loc="lower right", ncol=4, fontsize=8)
    figure.suptitle("Start-up at tt, code 2, vctrl = vdd/2 (extracted qcore, sign-off run)")
    figure.tight_layout()
    figure.savefig(f"{OUT}/startup_tt.png", dpi=90)


def tuning_plot():
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(12, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for code in tuning.CODES:
            points = []
            for index in tuning.POINTS:
                table = read_table(f"{RUNS}/tuning/{corner}/tuning_c{code}_v{index}.dat")
                frequency, vctrl = tuning.point_figures(table)
                points.append((vctrl, frequency / 1e9))
            points.sort()
            axis.plot(*zip(*points), marker="o", label=f"code {code}")
        axis.axhspan(2.4, 2.6, color="0.9")
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].legend(fontsize=8)
    figure.suptitle("Tuning, every code at three control voltages (extracted qcore, sign-off run)")
    figure.tight_layout()
    figure.savefig(f"{OUT}/tuning.png", dpi=90)


def main():
    os.makedirs(OUT, exist_ok=True)
    startup_plot()
    tuning_plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
