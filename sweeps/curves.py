"""Datasheet curves"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = (("tt", "tt, 0.80 V, 27 C", "#1f5fa8"), ("slow", "ss, 0.72 V, 0 C, wcs", "#c0392b"),
           ("fast", "ff, 0.88 V, 85 C, bcs", "#2e8b57"))
MAX_BYTES = 120_000
CM_LIMIT_PCT = 4.0


class CurveError(Exception):
    pass


def read_columns(path, count):
    """The columns of a wrdata file with count vectors, each written beside its own scale."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CurveError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 2 * count:
        raise CurveError(f"{path}: expected {2 * count} columns over at least 10 rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: a value is not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0) or any(not np.allclose(data[:, 2 * index], scale) for index in range(count)):
        raise CurveError(f"{path}: the frequency scale is not one rising column")
    return scale, [data[:, 2 * index + 1] for index in range(count)]


def cm_window(shift, error, limit=CM_LIMIT_PCT):
    """The source-CM shifts (mV) around zero between which the output CM error stays within limit (%)."""
    shift, error = np.asarray(shift, float), np.abs(np.asarray(error, float))
    if len(shift) < 3 or np.any(np.diff(shift) <= 0) or not shift[0] < 0 < shift[-1]:
        raise CurveError("the source CM steps must rise through zero")
    centre = int(np.argmin(np.abs(shift)))
    if error[centre] > limit:
        raise CurveError(f"the output CM error is {error[centre]:.2f}% at half supply, outside {limit:g}%")
    edges = []
    for step in (-1, 1):
        index = centre
        while 0 <= index + step < len(shift) and error[index + step] <= limit:
            index += step
        if not 0 <= index + step < len(shift):
            edges.append(shift[index])
            continue
        inside, outside = index, index + step
        fraction = (limit - error[inside]) / (error[outside] - error[inside])
        edges.append(shift[inside] + fraction * (shift[outside] - shift[inside]))
    return edges[0], edges[1]


def plot(runs, folder, label):
    """Write gain_phase.png, noise_density.png and cm_range.png from the runs of the three corners."""
    response, density, common = {}, {}, {}
    for corner, _, _ in CORNERS:
        run = runs / corner
        print(f"curves: reading {run}")
        frequency, (gain, phase) = read_columns(run / "response.txt", 2)
        response[corner] = frequency, gain, np.unwrap(np.radians(phase), period=2 * np.pi)
        density[corner] = read_columns(run / "density.txt", 1)
        shift, (error, _) = read_columns(run / "cm_range.txt", 2)
        low, high = cm_window(shift, error)
        print(f"curves: {corner} output CM within {CM_LIMIT_PCT:g}% for source CM from {low:+.0f} to {high:+.0f} mV")
        common[corner] = shift, error

    # gain and phase
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    for corner, name, colour in CORNERS:
        frequency, gain, phase = response[corner]
        top.semilogx(frequency, gain, color=colour, label=name)
        bottom.semilogx(frequency, np.degrees(phase), color=colour)
    top.set_ylabel("gain (dB)")
    top.set_ylim(-40, 10)
    top.legend(fontsize=8)
    top.grid(True, which="both", linewidth=0.3)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", linewidth=0.3)
    top.set_title(f"Differential gain, {label}", fontsize=10)
    write(figure, folder / "gain_phase.png")

    # input noise density
    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    for corner, name, colour in CORNERS:
        frequency, (values,) = density[corner]
        axes.loglog(frequency, values, color=colour, label=name)
    axes.axhline(100, color="black", linewidth=0.8, linestyle="--", label="100 nV/rtHz")
    axes.axvline(100e3, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Input-referred noise density, {label}", fontsize=10)
    write(figure, folder / "noise_density.png")

    # output CM error against the source CM
    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    for corner, name, colour in CORNERS:
        shift, error = common[corner]
        axes.plot(shift, error, color=colour, marker="o", markersize=3, label=name)
    for level in (-CM_LIMIT_PCT, CM_LIMIT_PCT):
        axes.axhline(level, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("source CM minus half supply (mV)")
    axes.set_ylabel("output CM error (% of vref)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Output CM error against the input CM, {label}", fontsize=10)
    write(figure, folder / "cm_range.png")


def write(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise CurveError(f"{path} is {size} bytes, over the {MAX_BYTES} kept in the repository")
    print(f"curves: wrote {path} ({size} bytes)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder with one curves run per corner (tt, slow, fast)")
    parser.add_argument("folder", type=Path, help="where the PNG files go")
    parser.add_argument("--label", default="extracted core", help="the view that the runs simulated")
    arguments = parser.parse_args()
    try:
        plot(arguments.runs, arguments.folder, arguments.label)
    except CurveError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
