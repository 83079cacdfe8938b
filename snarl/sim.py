# =============================================================================
# sim.py  Oscillator runs for the command benches
# =============================================================================

import os
import re
import subprocess
from pathlib import Path

from snarl.period import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "blocks"
TARGET_PERIOD = 1 / 32768.0
TC_DESIGN = 5

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed_figures(output, names, where):
    """Figures printed as "name = number", each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=(.*)$", output, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"{where}: {name} printed {len(found)} times")
        text = found[0].strip()
        if not re.fullmatch(NUMBER, text):
            raise MeasurementError(f"{where}: {name} = {text!r} is not a number")
        values[name] = float(text)
    return values


def osc_netlist():
    """snarl_osc and the leaves beside the signed-off cell.

    The cell under sign-off (snarl_core) comes from $SIGNOFF_NETLIST, which
    holds the schematic or the extracted layout, so its own file is left out.
    """
    signed = Path(os.environ["SIGNOFF_NETLIST"])
    lines = [f".include {signed}"]
    for leaf in ("snarl_rdac", "snarl_cint", "snarl_buf"):
        lines.append(f".include {BLOCKS / (leaf + '.spice')}")
    for line in (BLOCKS / "snarl_osc.spice").read_text().splitlines():
        if not line.lower().startswith(".include"):
            lines.append(line)
    return "\n".join(lines)


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def period_deck(code, temp, vdd, settle, periods, tc=TC_DESIGN):
    """Deck that prints the mean period over `periods` periods after `settle` seconds.

    The amplifier starts in calibration mode, as after power-up, and enters
    hold, the mode that the timer keeps after calibration, at 200 us.
    """
    if not 0 <= code <= 63:
        raise MeasurementError(f"code {code} out of range")
    if not 0 <= tc <= 15:
        raise MeasurementError(f"TC code {tc} out of range")
    sources = []
    for name, level in zip([f"code{k}" for k in range(6)] + [f"tc{k}" for k in range(4)],
                           bits(code, 6) + bits(tc, 4)):
        sources.append(f"V{name} {name}_src 0 {vdd if level else 0}")
        sources.append(f"R{name} {name}_src {name} 1k")
    stop = settle + (periods + 2) * 1.6 * TARGET_PERIOD
    return f"""Snarl period at code {code}, TC code {tc}, {temp} C, {vdd} V
.include {os.environ['SIGNOFF_HEADER']}
{osc_netlist()}
.temp {temp}
Vdd vdd 0 pwl(0 0 10u {vdd})
Vhold hold 0 pwl(0 0 200u 0 200.02u {vdd})
{chr(10).join(sources)}
Xdut vdd 0 code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 hold clk snarl_osc
Cload clk 0 5f
.control
  save v(clk)
  tran 50n {stop} 0 200n
  meas tran t_a when v(clk)={vdd / 2} rise=1 from={settle}
  meas tran t_b when v(clk)={vdd / 2} rise={periods + 1} from={settle}
  let period = (t_b - t_a) / {periods}
  echo period_s = $&period
.endc
.end
"""


def run_deck(text, name):
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = folder / "run.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=1800)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed in {folder} with code {result.returncode}")
    return result.stdout


def period(code, temp, vdd, settle=0.6e-3, periods=4, tc=TC_DESIGN):
    """Mean oscillator period in seconds at one code, temperature and supply.

    The window starts 0.4 ms after the amplifier enters hold. At code 56 at
    ss_cold a window from 0.35 ms read 54.86 us against the 55.80 us that
    every window from 0.55 ms reads, because the bias in hold was still
    settling.
    """
    name = f"code{code}_tc{tc}_t{temp:g}_v{vdd:g}"
    output = run_deck(period_deck(code, temp, vdd, settle, periods, tc), name)
    found = re.findall(rf"^period_s = ({NUMBER})\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{name}: no period printed")
    value = float(found[0])
    if not value > 0:
        raise MeasurementError(f"{name}: period {value} is not positive")
    return value
