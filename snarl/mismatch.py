# =============================================================================
# mismatch.py  Trim code and box TC of mismatch samples
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

from snarl.sim import NUMBER

FIGURES = ("trim_code", "box_ppm")


class SummaryError(ValueError):
    pass


def read_figures(log):
    """Figures of a command bench's log, every line of which must be name = number."""
    log = Path(log)
    if not log.is_file():
        raise SummaryError(f"{log}: no such log")
    found = {}
    for number, line in enumerate(log.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"(\w+) = ({NUMBER})", line.strip())
        if match is None:
            raise SummaryError(f"{log}:{number}: not a figure: {line!r}")
        name, value = match.groups()
        if name in found:
            raise SummaryError(f"{log}:{number}: {name} printed twice")
        found[name] = float(value)
    return found


def sample_ranges(log, bench, corner):
    """Least and greatest of each figure over the samples, from the line
    `BENCH CORNER mismatch: name=low..high(sigma s), name=value, ...` that
    signoff sim prints."""
    log = Path(log)
    if not log.is_file():
        raise SummaryError(f"{log}: no such log")
    head = f"{bench} {corner} mismatch: "
    lines = [line for line in log.read_text().splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise SummaryError(f"{log}: {len(lines)} lines start with {head.strip()!r}, one expected")
    ranges = {}
    for item in lines[0][len(head):].split(", "):
        match = re.fullmatch(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma {NUMBER}\))?", item)
        if match is None:
            raise SummaryError(f"{log}: not a figure range: {item!r}")
        name, low, high = match.groups()
        ranges[name] = (float(low), float(high if high is not None else low))
    return ranges


def samples(out, log, bench="tc", corner="tt", expected=None):
    """Trim code and box TC of each sample of a `signoff sim --samples` run in
    `out`, whose printed output is `log`.

    Each sample has its own folder spec/BENCH/CORNER_sample_N, whose log holds
    the figures. Their least and greatest must be those that signoff printed.
    """
    spec = Path(out) / "spec"
    folders = {}
    for folder in sorted((spec / bench).glob(f"{corner}_sample_*")):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", folder.name)
        if match is None or not folder.is_dir():
            raise SummaryError(f"{folder}: not a sample folder")
        folders[int(match.group(1))] = folder
    if not folders:
        raise SummaryError(f"{spec / bench}: no {corner} sample folders")
    if expected is not None and len(folders) != expected:
        raise SummaryError(f"{len(folders)} samples found in {spec / bench}, {expected} expected")

    result = {}
    for number, folder in sorted(folders.items()):
        figures = read_figures(folder / "command.log")
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise SummaryError(f"{folder}: no {', '.join(missing)}")
        code = figures["trim_code"]
        if code != int(code) or not 0 <= code <= 63:
            raise SummaryError(f"{folder}: trim_code {code} is not a code")
        result[number] = {"trim_code": int(code), "box_ppm": figures["box_ppm"]}

    printed = sample_ranges(log, bench, corner)
    for name in FIGURES:
        if name not in printed:
            raise SummaryError(f"{log}: no range of {name}")
        values = [figures[name] for figures in result.values()]
        for found, shown in zip((min(values), max(values)), printed[name]):
            if abs(found - shown) > 0.051 + 1e-4 * abs(shown):
                raise SummaryError(f"{name}: {found} in the sample folders, {shown} printed")
    return result


def summary(result, command):
    lines = ["Trim code and box TC of fixed-seed mismatch samples",
             f"Run: {command}",
             "",
             f"{'sample':<8} {'trim_code':>9} {'box_ppm':>9}"]
    for number, figures in sorted(result.items()):
        lines.append(f"{number:<8} {figures['trim_code']:>9d} {figures['box_ppm']:>9.1f}")
    box = [figures["box_ppm"] for figures in result.values()]
    lines += ["", f"box_ppm from {min(box):.1f} to {max(box):.1f} over {len(box)} samples"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summary of a mismatch run of the tc bench")
    parser.add_argument("out", help="run folder of signoff sim")
    parser.add_argument("--log", required=True, help="what signoff sim printed")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True, help="the signoff sim command that was run")
    args = parser.parse_args(argv)

    try:
        text = summary(samples(args.out, args.log, expected=args.samples), args.command)
    except SummaryError as reason:
        print(f"mismatch summary: {reason}", file=sys.stderr)
        return 1
    (Path(args.out) / "summary.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
