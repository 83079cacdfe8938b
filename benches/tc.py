# =============================================================================
# tc.py  Box TC after a frequency trim at 27 C
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from snarl.sim import TARGET_PERIOD, period  # noqa: E402
from snarl.tc import box_tc_ppm  # noqa: E402
from snarl.trim import trim_search  # noqa: E402

TEMPERATURES = {"m20": -20.0, "2p5": 2.5, "27": 27.0, "47p5": 47.5, "70": 70.0}

vdd = float(os.environ["SIGNOFF_VDD"])

code, trimmed, _ = trim_search(lambda trial: period(trial, 27.0, vdd), TARGET_PERIOD)
print(f"trim_code = {code}")

frequencies = []
for label, temp in TEMPERATURES.items():
    value = trimmed if temp == 27.0 else period(code, temp, vdd)
    frequencies.append(1 / value)
    print(f"freq_{label}c_hz = {1 / value:.2f}")

print(f"box_ppm = {box_tc_ppm(list(TEMPERATURES.values()), frequencies):.1f}")
