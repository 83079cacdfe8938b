# =============================================================================
# logic.py  Icarus benches of the calibration logic
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from snarl.period import MeasurementError  # noqa: E402
from snarl.sim import printed_figures as figures  # noqa: E402

# -----------------------------------------------------------------------------
# Benches and the figures each must print
# -----------------------------------------------------------------------------
BENCHES = {
    "logic_tb":       ("cases", "failures", "worst_error_pct", "worst_done_periods", "tc_cases",
                       "tc_worst_code_error", "tc_worst_rerun_periods"),
    "logic_reset_tb": ("reset_unknowns", "failures"),
}


def fail_lines(output):
    return [line for line in output.splitlines() if line.startswith("FAIL")]


def finished(output):
    return re.search(r"\$finish called", output) is not None


# -----------------------------------------------------------------------------
# Compile and run
# -----------------------------------------------------------------------------
def run_bench(bench, folder, kit_cells, command_file):
    image = folder / f"{bench}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-c", str(command_file), "-s", bench, "-o", str(image),
         str(ROOT / "rtl" / "snarl_cal.sv"), str(kit_cells), str(ROOT / "model" / "snarl_period.sv"),
         str(ROOT / "benches" / f"{bench}.sv")],
        capture_output=True, text=True)
    (folder / f"{bench}_compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise MeasurementError(f"{bench}: compile failed\n{compile_run.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{bench}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"{bench}: run failed\n{run.stderr}")
    if not finished(run.stdout):
        raise MeasurementError(f"{bench}: the bench did not reach its end")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    kit_cells = folder / "kit_cells.v"
    subprocess.run([sys.executable, str(ROOT / "rtl" / "kit_cells.py"), str(kit_cells)], check=True)

    # The logic has no delays, so the default time unit only quiets Icarus.
    command_file = folder / "timescale.cmd"
    command_file.write_text("+timescale+1ns/1ps\n")

    results = {}
    failed = []
    for bench, names in BENCHES.items():
        output = run_bench(bench, folder, kit_cells, command_file)
        results[bench] = figures(output, names, bench)
        lines = fail_lines(output)
        if results[bench]["failures"] != len(lines):
            raise MeasurementError(f"{bench}: failures = {results[bench]['failures']:.0f} "
                                   f"against {len(lines)} FAIL lines")
        failed += lines

    for line in failed:
        print(line)
    main_bench = results["logic_tb"]
    print(f"failures = {sum(r['failures'] for r in results.values()):.0f}")
    print(f"worst_error_pct = {main_bench['worst_error_pct']:.3f}")
    print(f"worst_done_periods = {main_bench['worst_done_periods']:.2f}")
    print(f"cases = {main_bench['cases']:.0f}")
    print(f"tc_cases = {main_bench['tc_cases']:.0f}")
    print(f"tc_worst_code_error = {main_bench['tc_worst_code_error']:.0f}")
    print(f"tc_worst_rerun_periods = {main_bench['tc_worst_rerun_periods']:.2f}")
    print(f"reset_unknowns = {results['logic_reset_tb']['reset_unknowns']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, subprocess.CalledProcessError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
