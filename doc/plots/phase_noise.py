#!/usr/bin/env python3
"""Output phase noise by source, plotted from the model's spectrum file (labon_model jitter --spectrum).

Usage: phase_noise.py SPECTRUM [PNG]; the PNG defaults to doc/plots/phase_noise_tt.png.
Needs matplotlib (python3 -m pip install --user matplotlib, or make jitter-plot).
"""
import math
import sys
from pathlib import Path

labels = {
    "ring": "ring devices",
    "bias": "ring bias line",
    "vctrl": "filter and ring input on vctrl",
    "pump": "pump",
    "reference": "reference buffer, detector, divider",
    "buffer": "output buffer",
    "total": "total",
}


def read_spectrum(path):
    header = None
    point = ""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            if text.startswith("# worst point:"):
                point = text[len("# worst point:"):].strip()
            continue
        words = text.split()
        if header is None:
            header = words
            if header[0] != "offset_hz" or "total" not in header or any(w not in labels for w in header[1:]):
                sys.exit(f"{path}: line {number}: unexpected columns {' '.join(words)}")
            continue
        if len(words) != len(header):
            sys.exit(f"{path}: line {number}: {len(words)} values for {len(header)} columns")
        try:
            values = [float(w) for w in words]
        except ValueError:
            sys.exit(f"{path}: line {number}: not a number in '{text}'")
        if not values[0] > 0 or any(math.isnan(v) or v == math.inf for v in values):
            sys.exit(f"{path}: line {number}: unreadable values in '{text}'")
        rows.append(values)
    if header is None or len(rows) < 2:
        sys.exit(f"{path}: no spectrum in the file")
    return header, rows, point


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    source = Path(sys.argv[1])
    target = Path(sys.argv[2]) if len(sys.argv) == 3 else Path(__file__).resolve().parent / "phase_noise_tt.png"
    header, rows, point = read_spectrum(source)

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = [row[0] for row in rows]
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for column, name in enumerate(header[1:], start=1):
        # a source with no noise prints -inf, which has nothing to draw
        values = [row[column] if row[column] != -math.inf else math.nan for row in rows]
        total = name == "total"
        axis.semilogx(offsets, values, label=labels[name], color="black" if total else None,
                      linewidth=1.6 if total else 1.0)
    axis.set_xlim(1e4, 25e6)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_title(f"Output phase noise by source, model, {point}" if point else "Output phase noise by source, model",
                   fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(target, dpi=150)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
