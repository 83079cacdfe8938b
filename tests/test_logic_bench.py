# =============================================================================
# test_logic_bench.py  Output parsing of the logic bench
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

NAMES = logic.BENCHES["logic_tb"]

OUTPUT = """\
FAIL sweep_0.7500: code 63 (best 62), error 1.612 %, done 1 after 31.20 periods, fail 0, error within 1.5 %
cases = 217
worst_error_pct = 1.612
worst_done_periods = 32.15
tc_cases = 26
tc_worst_code_error = 2
tc_worst_rerun_periods = 30.95
failures = 1
benches/logic_tb.sv:279: $finish called at 244182106291 (1ps)
"""


def test_known_answer():
    values = logic.figures(OUTPUT, NAMES, "logic_tb")
    assert values == {"cases": 217, "worst_error_pct": 1.612, "worst_done_periods": 32.15,
                      "tc_cases": 26, "tc_worst_code_error": 2, "tc_worst_rerun_periods": 30.95,
                      "failures": 1}
    assert logic.fail_lines(OUTPUT) == [OUTPUT.splitlines()[0]]
    assert logic.finished(OUTPUT)


@pytest.mark.parametrize("output", [
    OUTPUT.replace("worst_error_pct = 1.612\n", ""),
    OUTPUT.replace("worst_error_pct = 1.612", "worst_error_pct = nan"),
    OUTPUT.replace("worst_error_pct = 1.612", "worst_error_pct = 1.6.12"),
    OUTPUT.replace("failures = 1", "failures = "),
    OUTPUT.replace("tc_worst_code_error = 2\n", ""),
    OUTPUT.replace("tc_cases = 26", "tc_cases = two"),
    OUTPUT + "failures = 0\n",
])
def test_bad_output_fails(output):
    with pytest.raises(logic.MeasurementError):
        logic.figures(output, NAMES, "logic_tb")


def test_unfinished_run():
    assert not logic.finished(OUTPUT.replace("$finish called", "stopped"))
