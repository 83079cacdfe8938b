# =============================================================================
# plots.py  Datasheet plots from the latest sign-off run
# =============================================================================

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from snarl.period import rising_edges  # noqa: E402
from snarl.sim import NUMBER  # noqa: E402
from snarl.waveform import read_wrdata  # noqa: E402

SPEC = ROOT / "build" / "signoff" / "snarl" / "spec"
CORNERS = ["tt", "ss_cold", "ff_hot"]
TEMPERATURES = {"m20": -20.0, "2p5": 2.5, "27": 27.0, "47p5": 47.5, "70": 70.0}


def figures(log):
    found = dict(re.findall(rf"^(\w+) = ({NUMBER})\s*$", log.read_text(), re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


def frequency_against_temperature(target):
    fig, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    for corner in CORNERS:
        log = SPEC / "tc" / f"{corner}_vdd_1.8" / "command.log"
        values = figures(log)
        temps = list(TEMPERATURES.values())
        freqs = [values[f"freq_{label}c_hz"] for label in TEMPERATURES]
        axes.plot(temps, [f / 1e3 for f in freqs], marker="o",
                  label=f"{corner}, code {int(values['trim_code'])}, {values['box_ppm']:.0f} ppm/C")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Frequency (kHz)")
    axes.set_title("Frequency after trim at 27 C, 1.8 V (extracted core)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(target)


def padded(low, high, margin=0.05):
    """Axis limits holding low and high, with a margin of the span."""
    span = max(high - low, 1e-9 * max(abs(low), abs(high), 1.0))
    return low - margin * span, high + margin * span


def calibration_trace(target):
    time, columns = read_wrdata(SPEC / "cal" / "tt" / "cal.txt", columns=8)
    clk, bits = columns[0], columns[2:]
    half = clk.max() / 2
    code = sum((bit > half) * (1 << k) for k, bit in enumerate(bits))
    edges = rising_edges(time, clk, half)

    # the code in force over each period, read at its ending edge; the bits
    # switch a few nanoseconds apart, which a plot of every sample would show
    period_code = code[time.searchsorted(edges[1:]) - 1]
    freq_khz = 1e-3 / (edges[1:] - edges[:-1])
    end_ms = edges[1:] * 1e3

    # periods from 0.1 ms before reset release
    shown = end_ms >= 0.9
    if not shown.any():
        raise ValueError("no clock period after 0.9 ms in the calibration record")
    end_ms, period_code, freq_khz = end_ms[shown], period_code[shown], freq_khz[shown]

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4), dpi=110, sharex=True)
    top.step(end_ms, period_code, where="pre")
    top.set_ylabel("Code")
    top.set_title("Calibration at tt after reset release at 1 ms (extracted core)", fontsize=9)
    top.set_ylim(*padded(period_code.min(), period_code.max()))
    top.grid(True, alpha=0.3)
    bottom.plot(end_ms, freq_khz, marker=".", linestyle="none")
    bottom.axhline(32.768, color="grey", linewidth=0.8)
    bottom.set_ylabel("Frequency (kHz)")
    bottom.set_xlabel("Time (ms)")
    bottom.set_xlim(*padded(end_ms.min(), end_ms.max()))
    bottom.set_ylim(*padded(min(freq_khz.min(), 32.768), max(freq_khz.max(), 32.768)))
    bottom.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    frequency_against_temperature(ROOT / "doc" / "freq_vs_temp.png")
    calibration_trace(ROOT / "doc" / "calibration_tt.png")
