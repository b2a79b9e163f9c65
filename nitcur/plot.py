"""Nitcur plots"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from nitcur.measure import MeasureError, corner_frequency, read_table  # noqa: E402


def plot_response(path, image, label):
    """Plot the magnitude of an AC gain file in dB and mark its -3 dB corner."""
    # read the response
    table = read_table(path, "frequency", real_vectors=["gain"])
    frequency, gain = table["frequency"], table["gain"]
    corner = corner_frequency(frequency, gain)
    print(f"read {len(frequency)} points from {path}")
    print(f"gain at {frequency[0]:g} Hz = {gain[0]:.5f}")
    print(f"f3db_mhz = {corner / 1e6:.4f}")

    # draw the curve and its corner
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.semilogx(frequency, 20 * np.log10(gain), color="tab:blue", label=label)
    axes.axvline(corner, color="tab:red", linewidth=0.8, linestyle="--",
                 label=f"-3 dB at {corner / 1e6:.3f} MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("current gain (dB)")
    axes.set_ylim(-60, 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(image)
    plt.close(figure)
    print(f"wrote {image}")


def plot_amplitude(curves, points, image):
    """Plot HD3 against peak-to-peak amplitude: model curves and transistor points.

    curves maps a label to (amplitudes in A, hd3 in dBc); points maps a label
    to (amplitude, hd3) of one transistor run, drawn in the curve's colour.
    """
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for (label, (amplitudes, hd3)), colour in zip(curves.items(), plt.cm.tab10.colors):
        axes.plot(np.asarray(amplitudes) * 1e6, hd3, color=colour, marker=".",
                  label=f"model, {label}")
        if label in points:
            amplitude, value = points[label]
            axes.plot(amplitude * 1e6, value, color=colour, marker="x", markersize=8,
                      linestyle="none", label=f"transistors, {label}")
    axes.set_xlabel("input amplitude (uA p-p)")
    axes.set_ylabel("HD3 at 100 kHz (dBc)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(image)
    plt.close(figure)
    print(f"wrote {image}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nitcur.plot",
                                     description="Plot Nitcur bench results.")
    commands = parser.add_subparsers(dest="command", required=True)
    response = commands.add_parser("response", help="magnitude of an AC gain file")
    response.add_argument("file")
    response.add_argument("image")
    response.add_argument("--label", default="schematic, tt")
    arguments = parser.parse_args(argv)
    try:
        plot_response(arguments.file, arguments.image, arguments.label)
    except MeasureError as error:
        print(f"nitcur.plot {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
