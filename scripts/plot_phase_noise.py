import json
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# RECORD
# {"run": "model bench, ss", "carrier_hz": 2.4e9, "frequency_hz": [...],
#  "dbc_hz": {"total": [...], "quantisation": [...], "reference": [...], ...},
#  "jitter_ps": {"total": 1.3, "quantisation": 0.5, ...}}
# Every curve has one value a frequency, null where a source's share is below the resolution.


class RecordError(ValueError):
    pass


def read(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise RecordError(f"{path}: {error}") from error
    for key in ("run", "carrier_hz", "frequency_hz", "dbc_hz", "jitter_ps"):
        if key not in record:
            raise RecordError(f"{path}: no {key}")
    frequency = record["frequency_hz"]
    if not frequency or not all(isinstance(f, (int, float)) and f > 0 for f in frequency):
        raise RecordError(f"{path}: frequencies must be positive numbers")
    curves = record["dbc_hz"]
    if "total" not in curves:
        raise RecordError(f"{path}: no total curve")
    for label, curve in curves.items():
        if len(curve) != len(frequency):
            raise RecordError(f"{path}: {label} has {len(curve)} points for {len(frequency)} frequencies")
        if not all(value is None or (isinstance(value, (int, float)) and math.isfinite(value)) for value in curve):
            raise RecordError(f"{path}: {label} holds a value that is neither a number nor null")
        if label not in record["jitter_ps"]:
            raise RecordError(f"{path}: no jitter for {label}")
    return record


def main(path, output):
    record = read(path)
    frequency = [f / 1e6 for f in record["frequency_hz"]]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for label, curve in record["dbc_hz"].items():
        points = [(f, value) for f, value in zip(frequency, curve) if value is not None]
        if not points:
            continue
        style = {"color": "black", "linewidth": 1.5} if label == "total" else {"linewidth": 1.0}
        axes.semilogx(*zip(*points), label=f"{label}, {record['jitter_ps'][label]:.2f} ps rms", **style)
    axes.set_xlabel("offset from the carrier (MHz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    carrier = record["carrier_hz"] / 1e9
    axes.set_title(f"Phase noise at {carrier:.1f} GHz by source, {record['run']}, model\n"
                   "estimates from simulated sensitivities and device noise", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_phase_noise.py RECORD.json OUTPUT.png")
    try:
        main(sys.argv[1], sys.argv[2])
    except RecordError as error:
        sys.exit(f"plot_phase_noise: {error}")
