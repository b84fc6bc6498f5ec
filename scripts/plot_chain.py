#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/bonhold/spec/chain_seq/tt/chain.txt"


def draw(run, out):
    wave = measure.read_wrdata(run)
    vdd = 1.2
    time = [at * 1e9 for at in wave["time"]]
    figure, axes = plt.subplots(figsize=(8, 3.2), dpi=100)
    axes.plot(time, wave["vout"], lw=0.8, label="VOUT")
    for edge, code in measure.holds(wave, vdd):
        level = measure.ideal_level(wave, code, edge)
        axes.plot([edge * 1e9, (edge + 25e-9) * 1e9], [level, level], color="tab:orange", lw=1.2)
    axes.plot([], [], color="tab:orange", label="ideal held level")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("chain_seq at tt, extracted ota and sdh_network: 32 pseudo-random codes")
    axes.set_ylim(0.35, 0.9)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    draw(RUN, ROOT / "doc/chain_seq_tt.png")


if __name__ == "__main__":
    main()
