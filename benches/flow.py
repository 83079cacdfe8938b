# =============================================================================
# flow.py  Stock OpenROAD flow of the calibration logic
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from snarl.flow_reports import (FlowError, cell_figures, check_netlist, leakage_w, read_text,  # noqa: E402
                                route_violations, spef_of, worst_slack)

LIB_DIR = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# ff_n40C_1v95 is the kit's fastest hd view. There is none at 2.0 V, which the
# 5 % early derate in the SDC covers. The two slow views bracket -20 to 70 C.
TIMING_CORNERS = {
    "ss_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "ss_hot":  "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "ff_cold": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
POWER_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"

STA_SCRIPT = """\
read_liberty {lib}
read_db {odb}
set ::clock_tree_built 1
source {sdc}
read_spef {spef}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
{power}
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set cells 0
set area  0.0
set gates 0
foreach inst [$block getInsts] {{
    set master [$inst getMaster]
    set name   [$master getName]
    if {{[regexp {{__(fill|tapvpwrvgnd|decap)_}} $name]}} continue
    incr cells
    set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}}]
    if {{[regexp {{__s?dlclkp_}} $name]}} {{ incr gates }}
}}
puts [format "design cells %d area %.2f clock_gates %d" $cells $area $gates]
"""


def run_sta(folder, results, name, lib, power):
    script = folder / f"sta_{name}.tcl"
    script.write_text(STA_SCRIPT.format(
        lib=LIB_DIR / lib,
        odb=results / "6_final.odb",
        sdc=ROOT / "flow/constraint.sdc",
        spef=spef_of(results),
        power="report_power -digits 6" if power else "",
    ))
    log = folder / f"sta_{name}.log"
    with log.open("w") as output:
        status = subprocess.call(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "2",
                                  str(script)], stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if status != 0 or "[ERROR" in text:
        raise FlowError(f"OpenSTA failed at {name}, see {log}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # -------------------------------------------------------------------------
    # Flow
    # -------------------------------------------------------------------------
    # The flow's own log stays in flow.log, so that none of its lines is read
    # as a figure.
    status = subprocess.call([str(ROOT / "flow/run.sh"), str(folder)], cwd=ROOT,
                             stdout=subprocess.DEVNULL)
    if status != 0:
        log = folder / "flow.log"
        tail = log.read_text(errors="replace").splitlines()[-30:] if log.is_file() else []
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"flow/run.sh failed with status {status}, see {log}")

    results = folder / "results/sky130hd/snarl_cal/base"
    reports = folder / "reports/sky130hd/snarl_cal/base"
    logs = folder / "logs/sky130hd/snarl_cal/base"

    # -------------------------------------------------------------------------
    # Netlists and routing
    # -------------------------------------------------------------------------
    check_netlist(read_text(results / "1_2_yosys.v"))
    check_netlist(read_text(results / "6_final.v"))
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")

    # -------------------------------------------------------------------------
    # Timing, one corner at a time
    # -------------------------------------------------------------------------
    setup, hold = {}, {}
    for name, lib in TIMING_CORNERS.items():
        text = run_sta(folder, results, name, lib, power=False)
        setup[name] = worst_slack(text, "max")
        hold[name] = worst_slack(text, "min")

    # leakage from the typical view, 25 C and 1.8 V
    text = run_sta(folder, results, "tt", POWER_LIB, power=True)
    leakage = leakage_w(text) * 1e9
    cells, area, gates = cell_figures(text)
    if gates == 0:
        raise FlowError("no clock-gating cell in the routed design")

    # -------------------------------------------------------------------------
    # Figures
    # -------------------------------------------------------------------------
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setup.values()):.3f}")
    print(f"hold_slack_ns = {min(hold.values()):.3f}")
    print(f"leakage_nw = {leakage:.3f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.2f}")
    print(f"clock_gates = {gates}")
    for name in TIMING_CORNERS:
        print(f"setup_slack_{name}_ns = {setup[name]:.3f}")
        print(f"hold_slack_{name}_ns = {hold[name]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
