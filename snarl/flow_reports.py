# =============================================================================
# flow_reports.py  Readers of the OpenROAD flow's reports
# =============================================================================

import re
from pathlib import Path

from snarl.sim import NUMBER

# kit latches, by name; the clock gates dlclkp and sdlclkp are not among them
LATCH_CELL = re.compile(r"\bsky130_fd_sc_hd__(dl[xr][a-z]*|lpflow_inputisolatch)_\d+\b")
CLOCK_GATE = re.compile(r"\bsky130_fd_sc_hd__s?dlclkp_\d+\b")


class FlowError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    return path.read_text(errors="replace")


def spef_of(results):
    """The routed design's SPEF; timing without it would leave out the wires."""
    path = Path(results) / "6_final.spef"
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"missing or empty parasitics: {path}")
    return path


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------
def route_violations(drc_report, route_log):
    """Violations left by the detailed router.

    The router writes an empty DRC report when it ends clean, so the count
    is taken from its log and checked against the markers in the report.
    """
    report = read_text(drc_report)
    counts = re.findall(r"Number of violations = (\d+)", read_text(route_log))
    if not counts:
        raise FlowError(f"no violation count in {route_log}")
    logged = int(counts[-1])

    markers = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if report.strip() and markers == 0:
        raise FlowError(f"unreadable DRC report: {drc_report}")
    return max(logged, markers)


# -----------------------------------------------------------------------------
# Timing and power
# -----------------------------------------------------------------------------
def worst_slack(text, kind):
    """Worst slack in ns from report_worst_slack -max (setup) or -min (hold)."""
    found = re.findall(rf"^worst slack {kind} ({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"worst {kind} slack not found exactly once")
    return float(found[0])


def leakage_w(text):
    """Leakage in W from the Total line of report_power."""
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+",
                       text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("power total not found exactly once")
    return float(found[0][2])


def cell_figures(text):
    """Cells, area in um2 and clock gates from the design's own summary line."""
    found = re.findall(rf"^design cells (\d+) area ({NUMBER}) clock_gates (\d+)\s*$",
                       text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("cell summary not found exactly once")
    cells, area, gates = found[0]
    return int(cells), float(area), int(gates)


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
def check_netlist(text):
    """Number of clock gates; a netlist with a latch or no clock gate fails."""
    latches = sorted(set(match.group(0) for match in LATCH_CELL.finditer(text)))
    if latches:
        raise FlowError("latch cells in the netlist: " + " ".join(latches))
    gates = len(CLOCK_GATE.findall(text))
    if gates == 0:
        raise FlowError("no clock-gating cell in the netlist")
    return gates
