# =============================================================================
# plots.py  Datasheet plots from the latest sign-off run
# =============================================================================

import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from snarl.model import parse_defaults  # noqa: E402
from snarl.period import rising_edges  # noqa: E402
from snarl.sim import NUMBER, TC_DESIGN  # noqa: E402
from snarl.tc_search import TEMPERATURES as TRIM_TEMPERATURES, frequency_name  # noqa: E402
from snarl.waveform import read_wrdata  # noqa: E402

SPEC = ROOT / "build" / "signoff" / "snarl" / "spec"
CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_TEMPS = {"tt": 27.0, "ss_cold": -20.0, "ff_hot": 70.0}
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


def model_parameters(values):
    """Overrides of snarl_period: every default of the module, as the model bench
    prints its fit ("NAME = value")."""
    names = parse_defaults((ROOT / "model" / "snarl_period.sv").read_text())
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"the model bench printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


def model_curve(params, temp):
    """Period in us at every code, from the SystemVerilog model in Icarus."""
    overrides = ", ".join(f".{name}({value:.9g})" for name, value in params.items())
    bench = f"""`timescale 1ns/1ps
module curve;
    logic clk;
    snarl_period #({overrides}) dut (.code(6'd0), .tc(4'd{TC_DESIGN}), .temp_c({temp}), .tc_extra(0.0),
                                     .r_scale(1.0), .run(1'b0), .clk(clk));
    initial for (int c = 0; c < 64; c++) $display("%0d %.6f", c, 1e6 * dut.period_s(c[5:0], {temp}, 1.0));
endmodule
"""
    with tempfile.TemporaryDirectory() as work:
        source = Path(work) / "curve.sv"
        source.write_text(bench)
        image = Path(work) / "curve.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source),
                        str(ROOT / "model" / "snarl_period.sv")], check=True)
        output = subprocess.run(["vvp", "-n", str(image)], check=True,
                                capture_output=True, text=True).stdout
    rows = re.findall(rf"^(\d+) ({NUMBER})$", output, re.MULTILINE)
    if len(rows) != 64:
        raise ValueError("the model printed no period for some codes")
    return [float(value) for _, value in rows]


def period_against_code(target):
    fig, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    for corner in CORNERS:
        values = figures(SPEC / "model" / corner / "command.log")
        temp = CORNER_TEMPS[corner]
        line, = axes.plot(range(64), model_curve(model_parameters(values), temp),
                          label=f"{corner}, model (error {values['error_pct']:.2f} %)")
        codes = sorted(int(name.rsplit("_c", 1)[1]) for name in values
                       if name.startswith("period_transistor_us_c"))
        if not codes:
            raise ValueError(f"the model bench printed no transistor period at {corner}")
        axes.plot(codes, [values[f"period_transistor_us_c{c}"] for c in codes], marker="o",
                  linestyle="none", color=line.get_color())
    axes.axhline(1e6 / 32768, color="grey", linewidth=0.8)
    axes.set_xlabel("Code")
    axes.set_ylabel("Period (us)")
    axes.set_title("Period against code: model (lines), transistors (dots), extracted core",
                   fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(target)


def tc_trim_worst_sample(target):
    samples = sorted((SPEC / "trim").glob("tt_vdd_1.8_sample_*"))
    if not samples:
        raise ValueError("the sign-off run holds no trim sample at tt")
    runs = [(folder.name.rsplit("_", 1)[1], figures(folder / "command.log")) for folder in samples]
    sample, values = max(runs, key=lambda run: run[1]["box_after_ppm"])

    fig, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    for tag, style in (("before", "--"), ("after", "-")):
        freqs = [values[frequency_name(temp, tag)] / 1e3 for temp in TRIM_TEMPERATURES]
        axes.plot(TRIM_TEMPERATURES, freqs, marker="o", linestyle=style,
                  label=f"{tag}, TC code {int(values[f'tc_code_{tag}'])}, "
                        f"{values[f'box_{tag}_ppm']:.0f} ppm/C")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Frequency (kHz)")
    axes.set_title(f"TC search, mismatch sample {sample} at tt, 1.8 V (extracted core)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    frequency_against_temperature(ROOT / "doc" / "freq_vs_temp.png")
    calibration_trace(ROOT / "doc" / "calibration_tt.png")
    period_against_code(ROOT / "doc" / "period_vs_code.png")
    tc_trim_worst_sample(ROOT / "doc" / "tc_trim.png")
