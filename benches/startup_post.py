# =============================================================================
# startup_post.py  Start-up time from the start-up bench's record
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from snarl.period import (period_means, rising_edges, settled_after,  # noqa: E402
                          settled_means)
from snarl.waveform import read_wrdata  # noqa: E402

RAMP_END = 10e-6

time, (clk, vr) = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "startup.txt", columns=2)
vdd = float(os.environ["SIGNOFF_VDD"])
edges = rising_edges(time, clk, vdd / 2)

# The bias current is read as the DAC voltage at a fixed code, averaged over
# each period, because the comparator's edges stir it within the period.
bias_ready = settled_means(edges, period_means(time, vr, edges), 0.02, start=RAMP_END)
clock_ready = settled_after(edges, 0.01, start=RAMP_END)

print(f"bias_us = {bias_ready * 1e6:.2f}")
print(f"clock_us = {clock_ready * 1e6:.2f}")
print(f"ready_us = {max(bias_ready, clock_ready) * 1e6:.2f}")
