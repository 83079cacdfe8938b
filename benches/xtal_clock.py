# =============================================================================
# xtal_clock.py  Writes the 4 MHz reference as a d_source table
# =============================================================================

import sys
from pathlib import Path

FREQUENCY = 4e6
START = 0.95e-3      # shortly before the reset release at 1 ms
STOP = 3.0e-3        # past the end of the calibration bench

half = 0.5 / FREQUENCY
target = Path(sys.argv[1])
target.parent.mkdir(parents=True, exist_ok=True)

lines = ["0 0s"]
edge = 0
while START + edge * half < STOP:
    lines.append(f"{START + edge * half:.9e} {'1s' if edge % 2 == 0 else '0s'}")
    edge += 1
target.write_text("\n".join(lines) + "\n")
