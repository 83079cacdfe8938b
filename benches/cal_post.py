# =============================================================================
# cal_post.py  Period after done against the final code's count window
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from snarl.period import MeasurementError, count_shift  # noqa: E402
from snarl.waveform import WaveformError, read_wrdata  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])

try:
    time, (clock, done, *bits) = read_wrdata(folder / "cal.txt", columns=8)
    result = count_shift(time, clock, done, bits, vdd / 2)
except (MeasurementError, WaveformError) as error:
    print(f"cal_post.py: {error}", file=sys.stderr)
    sys.exit(1)

print(f"count_code = {result.code}")
print(f"count_window_us = {result.window * 1e6:.4f}")
print(f"after_done_us = {result.after * 1e6:.4f}")
print(f"count_shift_pct = {result.shift_pct:.4f}")
