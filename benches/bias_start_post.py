# =============================================================================
# bias_start_post.py  Bias settling after a slow supply ramp
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from snarl.period import NotSettled, period_means, rising_edges, settled_means  # noqa: E402
from snarl.waveform import read_wrdata  # noqa: E402

RAMP_END = 1e-3

time, (clk, vr) = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "bias_start.txt", columns=2)
edges = rising_edges(time, clk, float(os.environ["SIGNOFF_VDD"]) / 2)

# bias current within 2 % of final, as the period-averaged DAC voltage
try:
    settle = settled_means(edges, period_means(time, vr, edges), 0.02, start=RAMP_END)
except NotSettled as reason:
    # reported with the record's length after the ramp, a lower bound
    print(f"not settled: {reason}")
    print("settled = 0")
    print(f"settle_us = {(time[-1] - RAMP_END) * 1e6:.2f}")
    sys.exit(0)

print("settled = 1")
print(f"settle_us = {settle * 1e6:.2f}")
