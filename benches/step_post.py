# =============================================================================
# step_post.py  Count-window error after a code step
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from snarl.period import MeasurementError, error_pct, rising_edges  # noqa: E402
from snarl.waveform import read_wrdata  # noqa: E402

SETTLED = 4     # periods at the end of the record taken as final

time, (clk, step) = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "step.txt", columns=2)
vdd = float(os.environ["SIGNOFF_VDD"])

step_edges = rising_edges(time, step, vdd / 2)
if len(step_edges) != 1:
    raise MeasurementError(f"{len(step_edges)} code steps found, expected one")

# The step follows an edge; the next period settles and the four after it are
# the window that the calibration logic counts.
edges = rising_edges(time, clk, vdd / 2)
edges = edges[edges > step_edges[0]]
if len(edges) < 5 + 2 * SETTLED:
    raise MeasurementError(f"only {len(edges)} edges after the step")

window = (edges[4] - edges[0]) / 4
final = np.diff(edges[-SETTLED - 1:]).mean()

print(f"window_period_us = {window * 1e6:.4f}")
print(f"final_period_us = {final * 1e6:.4f}")
print(f"window_error_pct = {abs(error_pct(window, final)):.4f}")
