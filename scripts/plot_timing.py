#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import ConnectionPatch  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# D may change from 0 to 5 ns after each CLK edge
D_WINDOW = (0.0, 5e-9)
# samples of chain_seq shown, from this edge on
FIRST_SHOWN, SHOWN = 8, 5


def supply(run):
    deck = Path(run) / "run.sp"
    if not deck.is_file():
        raise measure.MeasureError(f"{deck} is missing")
    match = re.search(r"^\.param vdd=([\d.]+)", deck.read_text(), re.M)
    if not match:
        raise measure.MeasureError(f"{deck} sets no vdd")
    return float(match[1])


def wake_times(wave, vdd):
    """(PD release, READY rising) of each wake, in seconds."""
    time = measure.column(wave, "time")
    releases = measure.logic_edges(time, measure.column(wave, "pd"), vdd, rising=False)
    rises = measure.logic_edges(time, measure.column(wave, "ready"), vdd, rising=True)
    if not releases:
        raise measure.MeasureError("PD is never released in the wake run")
    found = []
    for release in releases:
        after = [at for at in rises if at > release]
        if not after:
            raise measure.MeasureError(f"READY never rose after the release at {release * 1e9:.1f} ns")
        found.append((release, after[0]))
    return found


def sequence_timing(wave, vdd):
    """(edges shown, [(edge, code held from it)], [(edge, code launched after it)]) of chain_seq."""
    edges = measure.clock_edges(wave, vdd)
    if len(edges) < FIRST_SHOWN + SHOWN + 1:
        raise measure.MeasureError(f"chain_seq holds {len(edges)} edges, too few for the diagram")
    shown = edges[FIRST_SHOWN:FIRST_SHOWN + SHOWN + 1]
    held = [(edge, code) for edge, code in measure.holds(wave, vdd) if shown[0] <= edge < shown[-1]]
    launched = [(edge, measure.code_at(wave, edge + measure.CODE_AT, vdd)) for edge in shown[:-1]]
    return shown, held, launched


def figures(wake_run, seq_run):
    """The timing figures that the diagram shows, in ns and mV."""
    wake = measure.read_wrdata(Path(wake_run) / "chain.txt")
    sequence = measure.read_wrdata(Path(seq_run) / "chain.txt")
    found = {}
    for number, (release, ready) in enumerate(wake_times(wake, supply(wake_run)), 1):
        found[f"release_{number}_ns"] = release * 1e9
        found[f"ready_after_release_{number}_ns"] = (ready - release) * 1e9
    vdd = supply(seq_run)
    edges = measure.clock_edges(sequence, vdd)
    found["sample_ns"] = (edges[-1] - edges[0]) / (len(edges) - 1) * 1e9
    settle_lsb, settle_ns = measure.settling(sequence, vdd)
    found["settle_lsb"], found["settle_ns"] = settle_lsb, settle_ns
    found["held_err_mv"] = measure.level_error(sequence, vdd)
    return found


def logic(axes, time, values, vdd, name):
    axes.plot(time, [value / vdd for value in values], lw=0.9, color="k")
    axes.set_yticks([0.5], [name], fontsize=8)
    axes.set_ylim(-0.25, 1.35)
    axes.tick_params(axis="y", length=0)
    axes.grid(alpha=0.25, axis="x")


def draw(wake_run, seq_run, out):
    sequence = measure.read_wrdata(Path(seq_run) / "chain.txt")
    wake = measure.read_wrdata(Path(wake_run) / "chain.txt")
    vdd, wake_vdd = supply(seq_run), supply(wake_run)
    shown, held, launched = sequence_timing(sequence, vdd)
    start, end = shown[0] - 5e-9, shown[-1] + 5e-9
    keep = [index for index, at in enumerate(sequence["time"]) if start <= at <= end]
    time = [sequence["time"][index] * 1e9 for index in keep]

    figure = plt.figure(figsize=(9, 4.4))
    grid = figure.add_gridspec(4, 2, width_ratios=[2.2, 1], height_ratios=[0.8, 0.8, 2, 0.8], wspace=0.3, hspace=0.15)
    clk, data, vout, ready = (figure.add_subplot(grid[row, 0]) for row in range(4))
    for axes in (clk, data, vout):
        axes.sharex(ready)
        axes.tick_params(labelbottom=False)

    # CLK and READY
    logic(clk, time, [sequence["clk"][index] for index in keep], vdd, "CLK")
    logic(ready, time, [sequence["ready"][index] for index in keep], vdd, "READY")
    ready.set_xlabel("time (ns), chain_seq at tt")

    # D as a bus, with the window after each edge in which it may change
    data.set_ylim(-0.25, 1.9)
    data.set_yticks([0.5], ["D"], fontsize=8)
    data.tick_params(axis="y", length=0)
    for (edge, code), following in zip(launched, shown[1:]):
        change = edge + D_WINDOW[1]
        data.axvspan(edge * 1e9, change * 1e9, color="tab:orange", alpha=0.35, lw=0)
        data.plot([change * 1e9, following * 1e9], [1, 1], color="k", lw=0.9)
        data.plot([change * 1e9, following * 1e9], [0, 0], color="k", lw=0.9)
        data.text((change + following) / 2 * 1e9, 0.5, str(code), ha="center", va="center", fontsize=8)
    data.text(0.01, 0.97, "shaded: D may change 0 to 5 ns after each edge", fontsize=7, color="tab:orange",
              va="top", transform=data.transAxes)

    # VOUT, with the hold from 12 ns to the end of each sample
    vout.plot(time, [sequence["vout"][index] for index in keep], lw=0.9, color="tab:blue")
    for edge, code in held:
        level = measure.ideal_level(sequence, code, edge)
        vout.axvspan((edge + measure.SETTLE_FROM) * 1e9, (edge + measure.HOLD_END) * 1e9, color="tab:green",
                     alpha=0.15, lw=0)
        vout.plot([edge * 1e9, (edge + measure.HOLD_END) * 1e9], [level, level], color="tab:green", lw=0.8, ls="--")
        vout.text((edge + 13e-9) * 1e9, level, str(code), fontsize=7, va="bottom", color="tab:green")
    shown_vout = [sequence["vout"][index] for index in keep]
    low, high = min(shown_vout), max(shown_vout)
    vout.set_ylim(low - 0.1 * (high - low), high + 0.35 * (high - low))
    vout.set_ylabel("VOUT (V)", fontsize=8)
    vout.tick_params(labelsize=7)
    vout.grid(alpha=0.25)
    vout.text(0.01, 0.97, "shaded: the hold from 12 ns to the end of the sample, within 0.5 LSB", fontsize=7,
              color="tab:green", va="top", transform=vout.transAxes)

    # one sample from the code's arrival to its hold
    taken = next(((edge, code) for edge, code in launched if any(held_code == code and held_edge > edge
                                                                  for held_edge, held_code in held)), None)
    if taken is None:
        raise measure.MeasureError("no code shown is held within the diagram")
    hold_edge = next(held_edge for held_edge, held_code in held if held_code == taken[1] and held_edge > taken[0])
    arrow = ConnectionPatch(xyA=((taken[0] + D_WINDOW[1]) * 1e9, 0), coordsA=data.transData,
                            xyB=(hold_edge * 1e9, measure.ideal_level(sequence, taken[1], hold_edge)),
                            coordsB=vout.transData, arrowstyle="->", color="tab:red", lw=1)
    figure.add_artist(arrow)
    vout.text(0.99, 0.03, f"code {taken[1]} held one sample ({(hold_edge - taken[0]) * 1e9:.0f} ns) after it arrived",
              fontsize=7, color="tab:red", va="bottom", ha="right", transform=vout.transAxes)
    ready.set_xlim(start * 1e9, end * 1e9)
    ready.tick_params(labelsize=7)

    # READY after each wake
    wake_time = [at * 1e6 for at in wake["time"]]
    logic_axes = figure.add_subplot(grid[0:2, 1])
    analog_axes = figure.add_subplot(grid[2:4, 1], sharex=logic_axes)
    for offset, name in enumerate(("pd", "ready")):
        logic_axes.plot(wake_time, [1.4 * (1 - offset) + value / wake_vdd for value in wake[name]], lw=0.9, color="k")
    logic_axes.set_yticks([1.9, 0.5], ["PD", "READY"], fontsize=8)
    logic_axes.tick_params(axis="y", length=0, labelbottom=False)
    logic_axes.tick_params(labelbottom=False)
    for release, rise in wake_times(wake, wake_vdd):
        logic_axes.annotate("", (rise * 1e6, 0.5), (release * 1e6, 0.5),
                            arrowprops={"arrowstyle": "->", "color": "tab:red", "lw": 1})
        logic_axes.text((release + rise) / 2 * 1e6, 0.62, f"{(rise - release) * 1e9:.0f} ns", fontsize=7,
                        color="tab:red", ha="center")
    logic_axes.grid(alpha=0.25, axis="x")
    analog_axes.plot(wake_time, wake["vout"], lw=0.7, color="tab:blue")
    analog_axes.set_ylabel("VOUT (V)", fontsize=8)
    analog_axes.set_xlabel("time (us), wake at tt")
    analog_axes.tick_params(labelsize=7)
    analog_axes.grid(alpha=0.25)
    logic_axes.set_title("READY after PD is released", fontsize=8)
    clk.set_title("one code on each CLK edge, held from the next edge", fontsize=8)

    figure.savefig(out, dpi=100, bbox_inches="tight")
    plt.close(figure)
    if Path(out).stat().st_size > 100_000:
        raise measure.MeasureError(f"{out} is {Path(out).stat().st_size} bytes, over 100 kB")


def main(argv):
    if len(argv) != 4:
        print("usage: plot_timing.py WAKE_RUN CHAIN_SEQ_RUN OUT.png", file=sys.stderr)
        return 2
    try:
        draw(argv[1], argv[2], argv[3])
    except measure.MeasureError as error:
        print(f"plot_timing: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
