# =============================================================================
# startup_post.py  Start-up time from the start-up bench's record
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from snarl.period import (NotSettled, period_means, rising_edges,  # noqa: E402
                          settled_after, settled_means)
from snarl.waveform import read_wrdata  # noqa: E402

RAMP_END = 10e-6

time, (clk, vr) = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "startup.txt", columns=2)
vdd = float(os.environ["SIGNOFF_VDD"])
edges = rising_edges(time, clk, vdd / 2)

# The bias current is read as the DAC voltage at a fixed code, averaged over
# each period, because the comparator's edges stir it within the period.
try:
    bias_ready = settled_means(edges, period_means(time, vr, edges), 0.02, start=RAMP_END)
    clock_ready = settled_after(edges, 0.01, start=RAMP_END)
except NotSettled as reason:
    # A timer that has not settled by the end of the record is reported with
    # the record's length, a lower bound of its start-up time.
    print(f"not settled: {reason}")
    print("settled = 0")
    print(f"ready_us = {(time[-1] - RAMP_END) * 1e6:.2f}")
    sys.exit(0)

print("settled = 1")
print(f"bias_us = {bias_ready * 1e6:.2f}")
print(f"clock_us = {clock_ready * 1e6:.2f}")
print(f"ready_us = {max(bias_ready, clock_ready) * 1e6:.2f}")
