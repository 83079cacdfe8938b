# =============================================================================
# supply.py  Frequency over 1.6 to 2.0 V after a trim at 1.8 V
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from snarl.sim import TARGET_PERIOD, period  # noqa: E402
from snarl.tc import supply_change_pct  # noqa: E402
from snarl.trim import trim_search  # noqa: E402

temp = float(os.environ["SIGNOFF_TEMP"])

code, trimmed, _ = trim_search(lambda trial: period(trial, temp, 1.8), TARGET_PERIOD)
print(f"trim_code = {code}")
print(f"freq_1p8v_hz = {1 / trimmed:.2f}")

frequencies = []
for vdd in (1.6, 2.0):
    frequencies.append(1 / period(code, temp, vdd))
    print(f"freq_{vdd:.1f}v_hz = {frequencies[-1]:.2f}".replace(".", "p", 1))

print(f"dev_pct = {supply_change_pct(frequencies, 1 / trimmed):.3f}")
