# =============================================================================
# bias_start_post.py  Bias settling after a slow supply ramp
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from snarl.startup import Design, replica_rc, start_up  # noqa: E402
from snarl.waveform import read_wrdata  # noqa: E402

RAMP_END = 1e-3
LIMIT    = 1e-3

time, (clk, vr, r_volts, r_amps, c_volts, c_amps) = read_wrdata(
    Path(os.environ["SIGNOFF_DIR"]) / "bias_start.txt", columns=6)
vdd = float(os.environ["SIGNOFF_VDD"])
temp = float(os.environ["SIGNOFF_TEMP"])

# replicas at code 32
resistance, capacitance = replica_rc(time, r_volts, r_amps, c_volts, c_amps, RAMP_END)
print(f"r_code32_mohm = {resistance * 1e-6:.5f}")
print(f"c_int_pf = {capacitance * 1e12:.4f}")

# bias current within 2 % of final, as the period-averaged DAC voltage
result = start_up(time, clk, vr, vdd / 2, RAMP_END, LIMIT, bias_tolerance=0.02,
                  design=Design(temp=temp, rc=resistance * capacitance))
print("\n".join(result.lines("settle_us")))
