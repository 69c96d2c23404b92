#!/usr/bin/env python3
"""Datasheet plots from a sign-off run's bench folders (schematic figures, with the pump extracted).

Usage: python3 scripts/plots.py [RUN_FOLDER [LABEL]]   (default build/signoff/osscpclk; LABEL names the run in the titles)
Writes doc/plots/tuning_curves.png, lock_transient.png and phase_noise.png; each names its run in the title.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def rows(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def tuning_curves(run, label):
    points = sorted(run.glob("spec/vco/*/vco_bands.csv"))
    if not points:
        raise SystemExit(f"no vco_bands.csv under {run}/spec/vco")
    columns = min(len(points), 3)
    lines = -(-len(points) // columns)
    figure, axes = plt.subplots(lines, columns, figsize=(3.2 * columns, 2.9 * lines), sharey=True, squeeze=False)
    for axis, path in zip(axes.flat, points):
        corner = path.parent.name.split("_temp_")[0]
        table = rows(path)
        temperature = {float(row["temp_c"]) for row in table}
        own = float(path.parent.name.split("_temp_")[1]) if "_temp_" in path.parent.name else min(temperature)
        for band in sorted({int(row["band"]) for row in table}):
            curve = sorted((float(row["vctrl_v"]), float(row["frequency_hz"]) / 1e6) for row in table
                           if int(row["band"]) == band and float(row["temp_c"]) == own)
            if len(curve) > 1:
                axis.plot([x for x, _ in curve], [y for _, y in curve], color=plt.cm.viridis(band / 15), linewidth=1)
        axis.axhspan(400, 700, color="0.9", zorder=0)
        axis.set_title(f"{corner} {own:g} °C", fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    for axis in axes[:, 0]:
        axis.set_ylabel("frequency (MHz)")
    figure.suptitle(f"VCO tuning curves, 16 bands, schematic\n{label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plots/tuning_curves.png", dpi=90)


def lock_transient(run, label):
    found = sorted(run.glob("spec/loop/tt*/loop_cycles.csv"))
    if not found:
        raise SystemExit(f"no loop_cycles.csv under {run}/spec/loop")
    path = found[0]
    table = rows(path)
    time = [float(row["time_s"]) * 1e6 for row in table]
    error = [float(row["phase_error_s"]) * 1e9 for row in table]
    vctrl = [float(row["vctrl_v"]) for row in table]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(time, error, marker=".", linewidth=1, label="transistors (settling run)")
    model = path.with_name("model_cycles.csv")
    if model.is_file():
        twin = rows(model)
        top.plot([float(row["time_s"]) * 1e6 for row in twin],
                 [float(row["model_phase_error_s"]) * 1e9 for row in twin], linewidth=1, label="model")
        top.legend(fontsize=8)
    top.axhspan(-0.2, 0.2, color="0.85", zorder=0)
    top.set_ylabel("div − ref (ns)")
    top.grid(alpha=0.3)
    bottom.plot(time, vctrl, marker=".", linewidth=1, color="tab:red")
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time after PFD enable (µs)")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Settling from a 5 ns phase error, N = 24, tt\nschematic with the extracted pump, and model\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plots/lock_transient.png", dpi=90)


def phase_noise(run, label):
    found = sorted(run.glob("spec/jitter/tt*/phase_noise.csv"))
    if not found:
        raise SystemExit(f"no phase_noise.csv under {run}/spec/jitter")
    with open(found[0]) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    table = list(csv.DictReader(lines))
    hertz = [float(row["frequency_hz"]) for row in table]
    figure, (free, loop) = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for name, text in (("ring_free", "ring's own devices (ISF)"), ("control_free", "control path (df/dI)"),
                       ("vco_free", "both")):
        free.semilogx(hertz, [float(row[f"{name}_dbc_hz"]) for row in table], linewidth=1.5 if name == "vco_free" else 1,
                      label=text)
    free.set_title("free-running oscillator", fontsize=9)
    for name in ("ring", "control", "pump", "resistor", "reference"):
        loop.semilogx(hertz, [float(row[f"{name}_loop_dbc_hz"]) for row in table], linewidth=1, label=name)
    loop.semilogx(hertz, [float(row["total_loop_dbc_hz"]) for row in table], color="black", linewidth=1.5,
                  label="total")
    loop.set_title("locked loop output", fontsize=9)
    for axis in (free, loop):
        axis.axvspan(10e3, 12.5e6, color="0.93", zorder=0)
        axis.set_xlabel("offset (Hz)")
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=7)
    free.set_ylabel("L(f) (dBc/Hz)")
    free.set_ylim(-170, -40)
    figure.suptitle(f"Phase noise at 600 MHz, tt, estimate from charge kicks and .noise (schematic, extracted pump)\n"
                    f"{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plots/phase_noise.png", dpi=80)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/osscpclk"
    label = sys.argv[2] if len(sys.argv) > 2 else str(run)
    (ROOT / "doc/plots").mkdir(parents=True, exist_ok=True)
    tuning_curves(run, label)
    lock_transient(run, label)
    phase_noise(run, label)


if __name__ == "__main__":
    main()
