"""Curves of the datasheet, drawn with matplotlib"""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt

MODES = (1, 0)
MODE_NAMES = {1: "fast", 0: "slow"}
COLOURS = {1: "tab:blue", 0: "tab:orange"}
OFFSETS = {1: -0.08, 0: 0.08}
PHASES = ("bias", "fol", "az", "rst", "thr", "lat", "hold")
ANALOG = ("in", "fol_out", "disc_in", "out")
DPI = 100


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def window_lines(axes, window):
    for bound in window:
        if bound is not None:
            axes.axhline(bound, color="tab:red", linestyle="--", linewidth=1)


def threshold_corners(corners, thresholds, sigma, samples, window, path, title):
    """thresholds: {(corner, mode): fC}; sigma: {mode: fC} at the first corner."""
    figure, axes = plt.subplots(figsize=(6, 3.6))

    # threshold of each mode at each corner
    for mode in MODES:
        places = [index + OFFSETS[mode] for index, corner in enumerate(corners) if (corner, mode) in thresholds]
        found = [thresholds[(corner, mode)] for corner in corners if (corner, mode) in thresholds]
        axes.plot(places, found, "o", color=COLOURS[mode], label=f"{MODE_NAMES[mode]} mode")

    # mismatch at the first corner as three-sigma bars
    for mode, value in sigma.items():
        if (corners[0], mode) in thresholds:
            axes.errorbar([OFFSETS[mode]], [thresholds[(corners[0], mode)]], yerr=[3 * value], color=COLOURS[mode],
                          capsize=4, label=f"3 sigma, {samples} seeds")

    window_lines(axes, window)
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.5, len(corners) - 0.5)
    axes.set_ylim(0.1, 0.4)
    axes.set_ylabel("threshold (fC)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    return save(figure, path)


def power_frame_rate(power, limits, path, title):
    """power: {(mode, frame_us): nW}; limits: [(label, mode, rate_khz, nW)]."""
    figure, axes = plt.subplots(figsize=(6, 3.6))

    # power of each mode over frame rate
    for mode in MODES:
        points = sorted((1000.0 / frame, value) for (found, frame), value in power.items() if found == mode)
        axes.loglog([rate for rate, _ in points], [value for _, value in points], "o-", color=COLOURS[mode],
                    label=f"{MODE_NAMES[mode]} mode")

    # limits at their frame rates
    for label, mode, rate, value in limits:
        axes.plot([rate], [value], "v", color=COLOURS[mode], markersize=9, markerfacecolor="none", label=label)

    axes.set_xlabel("frame rate (kHz)")
    axes.set_ylabel("average power per pixel (nW)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    return save(figure, path)


def read_waves(traces, path, title):
    """traces: {(mode, charge_fc): {"slots": [...], "half_slot_ns": ns, name: [volts]}} for the phases and ANALOG."""
    figure, grid = plt.subplots(1 + len(ANALOG), len(MODES), figsize=(9, 8), sharex=True,
                                gridspec_kw={"height_ratios": [1.6] + [1] * len(ANALOG)})
    charges = sorted({charge for _, charge in traces})

    for column, mode in enumerate(MODES):
        for charge in charges:
            trace = traces.get((mode, charge))
            if trace is None:
                continue
            slots = trace["slots"]

            # phases as stacked logic traces, drawn once
            if charge == charges[0]:
                axes = grid[0][column]
                top = max(trace["hold"])
                for level, name in enumerate(reversed(PHASES)):
                    axes.plot(slots, [level * 1.4 + value / top for value in trace[name]], color="black", linewidth=1)
                    axes.text(-1.2, level * 1.4 + 0.3, name, ha="right", fontsize=8)
                axes.set_yticks([])
                axes.set_title(f"{MODE_NAMES[mode]} mode, half-slot {trace['half_slot_ns']:g} ns", fontsize=9)

            for row, name in enumerate(ANALOG, start=1):
                axes = grid[row][column]
                axes.plot(slots, trace[name], "-" if charge > 0 else "--", color=COLOURS[mode], linewidth=1,
                          label=f"{charge:g} fC")
                axes.set_ylabel(f"{name} (V)", fontsize=8)
                axes.grid(True, alpha=0.3)
        grid[1][column].legend(fontsize=7, loc="lower left")
        grid[-1][column].set_xlabel("time from bias on (half-slots)")
        grid[-1][column].set_xlim(-1, 17)

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    return save(figure, path)


def column_threshold(columns, window, path, title):
    """columns: {(corner, mode): [fC of each pixel]}."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    markers = ("o", "s", "^", "v", "D", "x")
    corners = list(dict.fromkeys(corner for corner, _ in columns))
    for (corner, mode), values in columns.items():
        marker = markers[corners.index(corner) % len(markers)]
        axes.plot(range(1, len(values) + 1), values, marker + ("-" if mode == 1 else ":"), linewidth=0.8, markersize=4,
                  label=f"{corner}, {MODE_NAMES[mode]}")
    window_lines(axes, window)
    axes.set_xlabel("pixel in the column")
    axes.set_ylabel("threshold (fC)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    return save(figure, path)
