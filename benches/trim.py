# =============================================================================
# trim.py  Box TC before and after the logic's TC search
# =============================================================================

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from snarl.period import MeasurementError  # noqa: E402
from snarl.sim import TARGET_PERIOD, TC_DESIGN, period  # noqa: E402
from snarl.tc import box_tc_ppm  # noqa: E402
from snarl.tc_search import (TEMPERATURES, bench_parameters, frequency_name,  # noqa: E402
                              period_tc, run_logic)
from snarl.trim import trim_search  # noqa: E402

READINGS = (0.0, 50.0)
JOBS = 2

vdd = float(os.environ["SIGNOFF_VDD"])
folder = Path(os.environ.get("SIGNOFF_DIR", "."))


# Two runs at once, one ngspice thread each, in their own folders.
def over_temperature(code, tc, trimmed):
    others = [temp for temp in TEMPERATURES if temp != 27.0]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        found = pool.map(lambda temp: period(code, temp, vdd, tc=tc), others)
        values = dict(zip(others, found))
    values[27.0] = trimmed
    return values


def calibrate(tc):
    code, trimmed, _ = trim_search(lambda trial: period(trial, 27.0, vdd, tc=tc), TARGET_PERIOD)
    return code, over_temperature(code, tc, trimmed)


def report(tag, code, tc, values):
    print(f"trim_code_{tag} = {code}")
    print(f"tc_code_{tag} = {tc}")
    for temp in TEMPERATURES:
        print(f"{frequency_name(temp, tag)} = {1 / values[temp]:.2f}")
    box = box_tc_ppm(TEMPERATURES, [1 / values[temp] for temp in TEMPERATURES])
    print(f"box_{tag}_ppm = {box:.1f}")


def main():
    code, before = calibrate(TC_DESIGN)
    report("before", code, TC_DESIGN, before)
    temp_a, temp_b = READINGS
    print(f"period_tc_ppm = {period_tc(before[temp_a], before[temp_b], temp_a, temp_b) * 1e6:.2f}")

    readings = ((temp_a, before[temp_a]), (temp_b, before[temp_b]))
    result = run_logic(folder / "logic", bench_parameters(before[27.0], code, readings, TC_DESIGN))
    print(f"tc_fail = {result['tc_fail']}")
    print(f"logic_code = {result['code']}")

    # An unchanged TC code leaves the runs before the search standing.
    tc_after = result["tc_code"]
    code_after, after = (code, before) if tc_after == TC_DESIGN else calibrate(tc_after)
    report("after", code_after, tc_after, after)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, subprocess.SubprocessError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
