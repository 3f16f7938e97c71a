"""Plot of one conversion's record"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from shuri.waveform import read_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot VSW, CHOP, EN, the motional current, VIN and VOD of a conversion")
    parser.add_argument("record", help="the conversion's record, as benches/conversion.py keeps it (STEM.txt)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    # Read the record
    time, (vsw, across, chop, enable, motional, vod) = read_wrdata(arguments.record, 6)
    time = time * 1e6

    # Draw one panel a signal
    figure, axes = plt.subplots(5, 1, figsize=(9, 9), sharex=True)
    axes[0].plot(time, vsw, linewidth=0.8)
    axes[0].set_ylabel("VSW (V)")
    axes[1].plot(time, chop, linewidth=0.8, label="CHOP")
    axes[1].plot(time, enable, linewidth=0.8, label="EN")
    axes[1].set_ylabel("logic (V)")
    axes[1].legend(loc="upper right", fontsize=8)
    axes[2].plot(time, motional * 1e6, linewidth=0.8)
    axes[2].set_ylabel("motional (uA)")
    axes[3].plot(time, across * 1e3, linewidth=0.6)
    axes[3].set_ylim(-1.5, 1.5)
    axes[3].set_ylabel("VIN - VRET (mV)")
    axes[4].plot(time, vod * 1e3, linewidth=0.8)
    axes[4].set_ylabel("VOD (mV)")
    axes[4].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    if arguments.title:
        axes[0].set_title(arguments.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=72)
    print(f"wrote {arguments.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
