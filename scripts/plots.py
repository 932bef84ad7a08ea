#!/usr/bin/env python3
# ==============================================================================
# plots.py    Datasheet plots from the last sign-off run
# ==============================================================================
# Reads the records that `signoff run signoff/qvco.toml` leaves under
# build/signoff/qvco/spec, where qcore is extracted, and the block curves of
# the committed model cards, and writes small PNG files to doc/plots.

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import numpy as np  # noqa: E402

import model as model_bench  # noqa: E402
from measure import noise, tuning  # noqa: E402
from measure.waves import read_table  # noqa: E402

RUNS = "build/signoff/qvco/spec"
OUT = "doc/plots"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
TEMPERATURES = {"tt": 25, "ss_cold": 0, "ss_hot": 85, "ff_hot": 85}
SUPPLIES = {"tt": 1.6, "ss_cold": 1.5, "ss_hot": 1.5, "ff_hot": 1.7}


def printed(path):
    """Figures that a bench printed as 'name = number' lines."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            if equals:
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    continue
    if not figures:
        raise SystemExit(f"plots: no figures in {path}")
    return figures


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
        with open(os.path.join(ROOT, "model", "cards", f"{corner}.inc")) as handle:
            _, _, parameters = model_bench.parse_card(handle.read())
        grid, curves = model_bench.card_curves(parameters)
        for code in tuning.CODES:
            curve = np.array(curves[code]) / 1e9
            line, = axis.plot(grid, curve, marker="o", markersize=3, label=f"code {code}")
            points = []
            for index in tuning.POINTS:
                table = read_table(f"{RUNS}/tuning/{corner}/tuning_c{code}_v{index}.dat")
                frequency, vctrl = tuning.point_figures(table)
                points.append((vctrl, frequency / 1e9))
            axis.plot(*zip(*sorted(points)), linestyle="none", marker="x", color=line.get_color())
        axis.axhspan(2.4, 2.6, color="0.9")
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].legend(fontsize=8)
    figure.suptitle("Tuning: qcore block runs of the model cards (dots), "
                    "whole macro of the tuning bench (crosses, sign-off run); extracted qcore")
    figure.tight_layout()
    figure.savefig(f"{OUT}/tuning.png", dpi=90)


def quadrature_plot():
    lags = []
    for sample in range(1, 31):
        lags.append(printed(f"{RUNS}/quadrature/tt_sample_{sample}/post.log")["q_err_deg"] + 90)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.hist(lags, bins=np.arange(85, 95.01, 0.5), color="0.4")
    mean, sigma = np.mean(lags), np.std(lags, ddof=1)
    axis.axvline(mean, color="k")
    for edge in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axvline(edge, color="k", linestyle="--")
    axis.set_xlabel("Q lag at the outputs (deg)")
    axis.set_ylabel("samples")
    axis.set_title(f"30 mismatch samples at tt, code 2: mean {mean:.2f}, 3 sigma {3 * sigma:.2f} deg\n"
                   "(extracted qcore, sign-off run)", fontsize=9)
    figure.tight_layout()
    figure.savefig(f"{OUT}/quadrature.png", dpi=90)


def phase_noise_plot():
    offsets = np.logspace(4, 8, 81)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        figures = printed(f"{RUNS}/noise/{corner}/command.log")
        frequency = figures["f0_ghz"] * 1e9
        resistance, quality = noise.tank_resistance(frequency)
        kelvin = TEMPERATURES[corner] + 273.15
        current = figures["noise_factor"] * 4 * noise.BOLTZMANN * kelvin / resistance
        curve = [noise.leeson_dbc(current, resistance, figures["amp_v"], frequency, quality, offset)
                 for offset in offsets]
        axis.semilogx(offsets, curve, label=f"{corner}, {figures['pn_1mhz_dbc']:.1f} at 1 MHz")
    axis.axhline(-105, color="0.5", linestyle="--")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.legend(fontsize=8)
    axis.set_title("Phase noise, Leeson estimate from .noise, code 2\n"
                   "(an estimate, not a periodic noise analysis; extracted qcore, sign-off run)",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(f"{OUT}/phase_noise.png", dpi=90)


def outputs_plot():
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(12, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        folder = f"{RUNS}/startup/{corner}_code_3"
        table = read_table(f"{folder}/startup.dat")
        figures = printed(f"{folder}/post.log")
        time = table["time"] * 1e9
        window = (time > 196) & (time < 198)
        for name in ("v(out_ip)", "v(out_qp)", "v(out_in)", "v(out_qn)"):
            axis.plot(time[window], table[name][window], label=name[2:-1])
        axis.axhline(SUPPLIES[corner] / 2, color="0.6", linestyle=":")
        axis.set_title(f"{corner}: swing {figures['swing_pct']:.1f}%, duty "
                       f"{figures['duty_low_pct']:.0f} to {figures['duty_high_pct']:.0f}%", fontsize=9)
        axis.set_xlabel("time after en (ns)")
    axes[0].set_ylabel("output (V)")
    axes[0].legend(fontsize=7, ncol=2)
    figure.suptitle("Outputs at code 3, vctrl = vdd/2, 20 fF each (extracted qcore, sign-off run)")
    figure.tight_layout()
    figure.savefig(f"{OUT}/outputs.png", dpi=90)


def main():
    global RUNS
    if len(sys.argv) > 1:
        RUNS = sys.argv[1]
    os.makedirs(OUT, exist_ok=True)
    startup_plot()
    tuning_plot()
    quadrature_plot()
    phase_noise_plot()
    outputs_plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
