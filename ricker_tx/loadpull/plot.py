"""Load-pull contours of each feed."""

from pathlib import Path

import numpy as np

from ricker_tx.loadpull.choice import PEAK_CORNER, PEAK_LIMIT_V, POWER_CORNER
from ricker_tx.loadpull.loads import GRID_RADIUS, REFERENCE_OHM, reflection


PLOT = Path("doc/loadpull.png")


def _refined(gammas, values):
    """Triangulation of the points, refined for smooth contours of the linear interpolant."""
    import matplotlib.tri as tri

    mesh = tri.Triangulation(gammas.real, gammas.imag)
    refiner = tri.UniformTriRefiner(mesh)
    return refiner.refine_field(values, tri.LinearTriInterpolator(mesh, values), subdiv=3)


def plot(tables, feed_labels, found, chosen, best_label, path):
    """Contours of each feed, the interpolated choice (diamond) and the chosen load (star).

    chosen maps a feed to (the chosen load's power row, (key, power, peak)).
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power_rows, peak_rows = tables[POWER_CORNER][1], tables[PEAK_CORNER][1]
    count = len(feed_labels)
    figure, axes_list = plt.subplots(1, count, figsize=(5.2 * count, 5.4), dpi=100,
                                     squeeze=False)
    circle = np.exp(1j * np.linspace(0, 2 * np.pi, 200))
    limit = GRID_RADIUS * 1.35
    for axes, label in zip(axes_list[0], feed_labels):
        keys = sorted(key for key in power_rows if key[0] == label)
        gammas = np.array([complex(power_rows[key]["gamma_re"], power_rows[key]["gamma_im"])
                           for key in keys])
        powers = np.array([power_rows[key]["p1db_dbm"] if power_rows[key]["status"] == "ok"
                           else np.nan for key in keys])
        peaks = np.array([peak_rows[key]["peak_v"] if peak_rows[key]["status"] == "ok"
                          else np.nan for key in keys])
        axes.plot(circle.real, circle.imag, color="0.6", linewidth=0.8)
        for resistance in (4, 6, 8, 11, 16):
            z = resistance + 1j * np.tan(np.linspace(-1.55, 1.55, 300)) * 40
            g = reflection(z)
            axes.plot(g.real, g.imag, color="0.88", linewidth=0.6)
            axes.annotate(f"{resistance} Ω", (reflection(resistance).real, 0), fontsize=6,
                          color="0.6", xytext=(1, -8), textcoords="offset points")
        good = np.isfinite(powers)
        if good.sum() >= 3:
            mesh, field_ = _refined(gammas[good], powers[good])
            lines = axes.tricontour(mesh, field_, levels=np.arange(
                np.floor(np.nanmin(powers)), np.ceil(np.nanmax(powers)) + 0.01, 0.5),
                cmap="viridis", linewidths=1.0)
            axes.clabel(lines, lines.levels[::2], fmt="%.1f", fontsize=7, inline=False)
        good = np.isfinite(peaks)
        if good.sum() >= 3:
            mesh, field_ = _refined(gammas[good], peaks[good])
            low, high = np.floor(np.nanmin(peaks) * 20) / 20, np.ceil(np.nanmax(peaks) * 20) / 20
            levels = [level for level in np.arange(low, high + 1e-9, 0.05)
                      if abs(level - PEAK_LIMIT_V) > 1e-6]
            if levels:
                lines = axes.tricontour(mesh, field_, levels=levels, colors="tab:red",
                                        linestyles="dashed", linewidths=0.7)
                axes.clabel(lines, fmt="%.2f", fontsize=6, inline=False)
            if np.nanmin(peaks) < PEAK_LIMIT_V < np.nanmax(peaks):
                lines = axes.tricontour(mesh, field_, levels=[PEAK_LIMIT_V],
                                        colors="tab:red", linewidths=2.4)
                axes.clabel(lines, fmt="%.2f V", fontsize=7, inline=False)
        failed = [key for key in keys if power_rows[key]["status"] != "ok"
                  or peak_rows[key]["status"] != "ok"]
        axes.plot(gammas.real, gammas.imag, ".", color="0.4", markersize=3)
        for key in failed:
            axes.plot(power_rows[key]["gamma_re"], power_rows[key]["gamma_im"], "x",
                      color="black", markersize=6)
        if label in found:
            gamma = found[label][0]
            axes.plot(gamma.real, gamma.imag, "D", markerfacecolor="none",
                      markeredgecolor="black", markersize=7)
        if label in chosen:
            row, (key, power, peak) = chosen[label]
            axes.plot(row["gamma_re"], row["gamma_im"], "*", color="black",
                      markersize=15 if label == best_label else 10)
            axes.annotate(f"{power:.2f} dBm\n{peak:.3f} V", (row["gamma_re"], row["gamma_im"]),
                          fontsize=7, xytext=(7, 4), textcoords="offset points")
        ohm = power_rows[keys[0]]["feed_ohm"]
        title = f"feed {label} ({ohm:.1f} Ω at {POWER_CORNER})"
        if label == best_label:
            title += ", chosen"
        axes.set_title(title, fontsize=9, fontweight="bold" if label == best_label else "normal")
        axes.set_xlim(-limit, limit)
        axes.set_ylim(-limit, limit)
        axes.set_aspect("equal")
        axes.set_xlabel(f"Re Γ ({REFERENCE_OHM:g} Ω, array side)", fontsize=8)
        axes.set_ylabel("Im Γ", fontsize=8)
        axes.tick_params(labelsize=7)
    figure.suptitle(f"P1dB at the array (dBm, {POWER_CORNER}, "
                    f"{tables[POWER_CORNER][0]['vdd']:g} V) and collector peak at P1dB "
                    f"(V, red, {PEAK_CORNER}, {tables[PEAK_CORNER][0]['vdd']:g} V, "
                    f"{PEAK_LIMIT_V} V bold)", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=70)
    plt.close(figure)
