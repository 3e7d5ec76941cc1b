"""Draws the datasheet curves into doc/plots/ from the run folders of the last
`signoff run` (make test). Usage: python3 tools/plots.py [SPEC_FOLDER]"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from steer.records import read_table  # noqa: E402

OUT = Path("doc/plots")
CORNERS = ["tt", "slow", "fast"]
OUTPUTS = ["iout0", "iout1", "iout2", "iout3"]


def finish(figure, upper, lower, labels, name):
    upper.set_ylabel(labels[0])
    lower.set_ylabel(labels[1])
    lower.set_xlabel(labels[2])
    upper.legend()
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)


def gain(spec):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        table = read_table(spec / "gain" / corner / "gain.dat", ["code", "iref"] + OUTPUTS)
        code = table["code"]
        ideal = table["iref"] * 2 ** ((code - 16) / 4)
        worst = np.max([np.abs(20 * np.log10(table[name] / ideal)) for name in OUTPUTS], axis=0)
        upper.semilogy(code, table["iout0"] * 1e6, marker=".", label=corner)
        lower.plot(code, worst, marker=".", label=corner)
    lower.axhline(0.5, color="red", linewidth=1)
    lower.axhline(0.2, color="orange", linewidth=1, linestyle="--")
    finish(figure, upper, lower, ("IOUT (uA)", "worst gain error (dB)", "CODE"), "gain.png")


def wake(spec):
    """Cold wake-up at tt at codes 0, 16 and 31, each output over its final value."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for code, folder in ((0, "tt_code_0"), (16, "tt"), (31, "tt_code_31")):
        table = read_table(spec / "wake" / folder / "wake_cold.dat", ["time", "pd", "ready"] + OUTPUTS)
        time = table["time"]
        fall = time[np.argmax(table["pd"] < table["pd"][0] / 2)]
        shown = time >= fall - 0.5e-6
        final = table["iout0"][-1]
        label = f"code {code} ({final * 1e6:.3g} uA)"
        upper.plot((time[shown] - fall) * 1e6, table["iout0"][shown] / final, label=label)
        lower.plot((time[shown] - fall) * 1e6, table["ready"][shown], label=label)
    finish(figure, upper, lower, ("IOUT[0] / final", "READY (V)", "time after PD falls (us)"), "wake.png")


def main(arguments):
    spec = Path(arguments[0] if arguments else "build/signoff/binary_steer/spec")
    OUT.mkdir(parents=True, exist_ok=True)
    gain(spec)
    wake(spec)


if __name__ == "__main__":
    main(sys.argv[1:])
