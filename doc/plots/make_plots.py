#!/usr/bin/env python3
"""Tuning curves and the lock transient from a sign-off run's folders (make plots)."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

root = Path(__file__).resolve().parents[2]
runs = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build/signoff/labon/spec"
out = Path(__file__).resolve().parent


def figures(log):
    values = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


# tuning curves, one panel a corner
corners = ["tt", "ss", "ff"]
figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
for axis, corner in zip(axes, corners):
    log = runs / "osc" / corner / "run.log"
    if not log.exists():
        sys.exit(f"make_plots: {log} is missing")
    values = figures(log)
    for band in range(8):
        points = [values[f"f{band}_{end}_mhz"] for end in ("lo", "mid", "hi")]
        axis.plot([0.45, 0.85, 1.25], points, marker="o", markersize=3, label=f"band {band}")
    axis.axhspan(600, 800, color="0.9")
    axis.set_title(f"{corner}, schematic")
    axis.set_xlabel("vctrl (V)")
    axis.grid(alpha=0.3)
axes[0].set_ylabel("frequency (MHz)")
axes[2].legend(fontsize=6, ncol=2)
figure.tight_layout()
figure.savefig(out / "tuning.png", dpi=90)

# lock transient at tt, the loop bench's settling run: phase error at each reference edge and vctrl
phase_file = runs / "loop" / "tt" / "settle14.phase"
wave_file = runs / "loop" / "tt" / "settle14.txt"
for path in (phase_file, wave_file):
    if not path.exists():
        sys.exit(f"make_plots: {path} is missing")
times, errors = zip(*[(float(a) * 1e6, float(b) * 1e9) for a, b in
                      (line.split() for line in phase_file.read_text().splitlines())])
lines = wave_file.read_text().splitlines()
names = lines[0].split()
column = names.index("v(vctrl)")
wave_time, vctrl = [], []
for line in lines[1::20]:
    words = line.split()
    wave_time.append(float(words[0]) * 1e6)
    vctrl.append(float(words[column]))

figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
top.plot(times, errors, marker=".", markersize=3)
top.axhspan(-0.5, 0.5, color="0.9")
top.set_ylabel("fb - ref (ns)")
top.set_title("settling run at tt, N = 14: schematic blocks, behavioural ring and prescaler", fontsize=9)
top.grid(alpha=0.3)
bottom.plot(wave_time, vctrl)
bottom.set_ylabel("vctrl (V)")
bottom.set_xlabel("time (us)")
bottom.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(out / "lock_tt.png", dpi=90)
