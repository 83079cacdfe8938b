# =============================================================================
# step_post.py  Count-window error after code steps down and up
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from snarl.period import step_window  # noqa: E402
from snarl.waveform import read_wrdata  # noqa: E402


def window_error(path, vdd):
    time, (clock, step) = read_wrdata(path, columns=2)
    return step_window(time, clock, step, vdd / 2)


folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])

errors = []
for direction in ("down", "up"):
    window, final, error = window_error(folder / f"step_{direction}.txt", vdd)
    errors.append(error)
    print(f"window_period_{direction}_us = {window * 1e6:.4f}")
    print(f"final_period_{direction}_us = {final * 1e6:.4f}")
    print(f"window_error_{direction}_pct = {error:.4f}")

print(f"window_error_pct = {max(errors):.4f}")
