# =============================================================================
# tc_search.py  TC search of the logic on measured periods
# =============================================================================

import subprocess
import sys
from pathlib import Path

from snarl.period import MeasurementError
from snarl.sim import ROOT, printed_figures

BENCH = ROOT / "benches" / "trim_tb.sv"
RESULTS = ("tc_done", "tc_fail", "tc_code", "code", "done", "fail")

# box TC temperatures of the trim bench, the readings among them
TEMPERATURES = (-20.0, 0.0, 27.0, 50.0, 70.0)


def frequency_name(temp, tag):
    """Name under which the trim bench prints the frequency at temp."""
    return f"freq_{f'{temp:g}'.replace('-', 'm')}c_{tag}_hz"


def period_tc(period_a, period_b, temp_a, temp_b):
    """Period TC in 1/C between two readings, as the logic measures it."""
    if temp_a == temp_b:
        raise MeasurementError("readings at one temperature give no TC")
    if not (period_a > 0 and period_b > 0):
        raise MeasurementError("periods must be positive")
    return (period_b - period_a) / (period_a * (temp_b - temp_a))


def bench_parameters(period_cal, code, readings, tc_start):
    """Icarus -P settings of trim_tb: periods in seconds, readings as
    ((temp_a, period_a), (temp_b, period_b)) with whole degrees."""
    (temp_a, period_a), (temp_b, period_b) = readings
    for reading in (temp_a, temp_b):
        if reading != int(reading) or not -128 <= reading <= 127:
            raise MeasurementError(f"reading {reading} is not a signed 8-bit whole degree")
    if not 0 <= code <= 63 or not 0 <= tc_start <= 15:
        raise MeasurementError(f"code {code} or TC code {tc_start} out of range")
    values = {"P_CAL_NS": period_cal * 1e9, "P_A_NS": period_a * 1e9, "P_B_NS": period_b * 1e9,
              "CODE_CAL": code, "TEMP_A": int(temp_a), "TEMP_B": int(temp_b),
              "TC_START": tc_start}
    for name in ("P_CAL_NS", "P_A_NS", "P_B_NS"):
        if not values[name] > 2000.0:
            raise MeasurementError(f"{name} = {values[name]} ns is shorter than the clock pulse")
    return [f"-Ptrim_tb.{name}={value:.6f}" if isinstance(value, float)
            else f"-Ptrim_tb.{name}={value}" for name, value in values.items()]


def run_logic(folder, parameters):
    """Runs the TC search of rtl/snarl_cal.sv in Icarus; returns its results."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit_cells = folder / "kit_cells.v"
    subprocess.run([sys.executable, str(ROOT / "rtl" / "kit_cells.py"), str(kit_cells)],
                   check=True, capture_output=True, text=True)

    image = folder / "trim_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "trim_tb", "-o", str(image),
                            *parameters, str(ROOT / "rtl" / "snarl_cal.sv"), str(kit_cells),
                            str(BENCH)],
                           capture_output=True, text=True)
    (folder / "compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise MeasurementError(f"trim_tb: compile failed\n{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                         timeout=600)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"trim_tb: run failed\n{run.stderr}")
    found = printed_figures(run.stdout, RESULTS, "trim_tb")
    results = {name: int(value) for name, value in found.items()}
    if results["tc_done"] != 1:
        raise MeasurementError("trim_tb: the TC search did not end")
    return results
