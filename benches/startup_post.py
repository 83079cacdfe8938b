# =============================================================================
# startup_post.py  Start-up time from the start-up bench's record
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from snarl.startup import start_up  # noqa: E402
from snarl.waveform import read_wrdata  # noqa: E402

RAMP_END = 10e-6
LIMIT    = 1e-3

time, (clk, vr) = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "startup.txt", columns=2)
vdd = float(os.environ["SIGNOFF_VDD"])

# The bias current is read as the DAC voltage at a fixed code, averaged over
# each period, because the comparator's edges stir it within the period.
result = start_up(time, clk, vr, vdd / 2, RAMP_END, LIMIT,
                  bias_tolerance=0.02, clock_tolerance=0.01)
print("\n".join(result.lines("ready_us")))
