# =============================================================================
# bias_start_post.py  Bias settling after a slow supply ramp
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from snarl.startup import start_up  # noqa: E402
from snarl.waveform import read_wrdata  # noqa: E402

RAMP_END = 1e-3
LIMIT    = 1e-3

time, (clk, vr) = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "bias_start.txt", columns=2)
vdd = float(os.environ["SIGNOFF_VDD"])

# bias current within 2 % of final, as the period-averaged DAC voltage
result = start_up(time, clk, vr, vdd / 2, RAMP_END, LIMIT, bias_tolerance=0.02)
print("\n".join(result.lines("settle_us")))
