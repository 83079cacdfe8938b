# =============================================================================
# test_cal_logic.py  Icarus cases of the calibration logic
# =============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

BENCHES = {
    "cal_release_phase": 485,
    "cal_all_dropped":   165,
}


@pytest.fixture(scope="module")
def kit_cells(tmp_path_factory):
    path = tmp_path_factory.mktemp("kit") / "kit_cells.v"
    subprocess.run(["python3", str(ROOT / "rtl" / "kit_cells.py"), str(path)], check=True)
    return path


def figures(output):
    found = {}
    for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", output, re.MULTILINE):
        if name in found:
            raise AssertionError(f"{name} printed twice")
        found[name] = float(value)
    return found


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_bench(bench, tmp_path, kit_cells):
    # The logic has no delays, so the default time unit only quiets Icarus.
    command_file = tmp_path / "timescale.cmd"
    command_file.write_text("+timescale+1ns/1ps\n")
    image = tmp_path / f"{bench}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-c", str(command_file), "-s", bench, "-o", str(image),
         str(ROOT / "rtl" / "snarl_cal.sv"), str(kit_cells), str(CASES / "cal_harness.sv"),
         str(CASES / f"{bench}.sv")],
        capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stderr

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    failed = [line for line in run.stdout.splitlines() if line.startswith("FAIL")]
    values = figures(run.stdout)
    assert "$finish called" in run.stdout, "the bench did not run to its end"
    assert values.get("cases") == BENCHES[bench], run.stdout[-2000:]
    assert values.get("failures") == len(failed)
    assert not failed, "\n".join(failed)


def test_garbled_output_fails():
    with pytest.raises(AssertionError):
        figures("failures = 0\nfailures = 1\n")
    assert "failures" not in figures("failures = none\n")
