# =============================================================================
# trim.py  Frequency-code search against a target period
# =============================================================================

from snarl.period import MeasurementError

CODE_MAX = 63


def ratio(code):
    """Nominal resistance ratio of the DAC at a code."""
    return 0.60 + 0.90 * code / CODE_MAX


def trim_search(period_of, target, start=32):
    """Code whose period lies nearest `target`, for a period that rises with the code.

    The first run at `start` predicts the code from the DAC's nominal ratio,
    then single steps bracket the target and the nearer of the two codes is
    taken. Each code is simulated at most once. Returns (code, period, periods
    by code).
    """
    seen = {}

    def measure(code):
        if code not in seen:
            value = period_of(code)
            if not value > 0:
                raise MeasurementError(f"code {code}: period {value!r} is not positive")
            seen[code] = value
        return seen[code]

    wanted = ratio(start) * target / measure(start)
    code = min(max(round((wanted - 0.60) / 0.90 * CODE_MAX), 0), CODE_MAX)

    # walk until the target lies between code and code + 1
    for _ in range(CODE_MAX + 1):
        if measure(code) > target and code > 0:
            code -= 1
        elif code < CODE_MAX and measure(code + 1) <= target:
            code += 1
        else:
            break
    else:
        raise MeasurementError("the period does not rise with the code")

    candidates = [code] + ([code + 1] if code < CODE_MAX else [])
    ordered = [seen[key] for key in sorted(seen)]
    if any(later <= earlier for earlier, later in zip(ordered, ordered[1:])):
        raise MeasurementError("the period does not rise with the code")
    best = min(candidates, key=lambda candidate: abs(measure(candidate) - target))
    return best, seen[best], dict(seen)
