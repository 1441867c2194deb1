import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from aborot import measure  # noqa: E402


def main(folder, output):
    folder = Path(folder)
    errors = np.loadtxt(folder / "phase_errors.txt")
    if errors.ndim != 2 or errors.shape[0] < 2:
        raise measure.MeasureError(f"{folder}/phase_errors.txt holds no error sequence")
    data = measure.read_wrdata(folder / "waves.txt", ["v(locked)"])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.plot(errors[:, 0] * 1e9, errors[:, 1] * 1e12, "o-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("t(div) - t(ref) (ps)")
    top.set_title("Loop bench at tt, every analog block as transistors (schematic)")
    bottom.plot(data["time"] * 1e9, data["v(locked)"], color="tab:green")
    bottom.set_ylabel("locked (V)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
