# =============================================================================
# model.py  Period model against the transistor timer
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from snarl.model import (buffer_gain, c0_from_load, check_defaults, comparator_gain,  # noqa: E402
                         dac_resistance, error_pct, fit_dac, fit_line, parse_defaults, tc_of,
                         tc_step)
from snarl.period import MeasurementError  # noqa: E402
from snarl.sim import (BLOCKS, ROOT, TARGET_PERIOD, TC_DESIGN, bits, osc_netlist,  # noqa: E402
                       period, printed_figures as figures, run_deck)

# -----------------------------------------------------------------------------
# Codes and settings
# -----------------------------------------------------------------------------
FIT_CODES = (0, 21, 42, 63)
COMPARED_CODES = (12, 40, 56)
DAC_CODES = (0, 1, 2, 4, 8, 16, 32, 63) + COMPARED_CODES
TC_ENDS = (0, 15)
PARTS = ("tau_rc", "kappa_tau1", "tau_buf", "tau_rst")
EXTRA_LOAD = 30e-15
TEMP_STEP = 20.0
SPLIT_PERIODS = 4
MODEL_SOURCE = ROOT / "model" / "snarl_period.sv"
DEFAULTS_LIMIT = 1e-3

# The comparator deck's own start at 180 us left the period at code 56 still
# 0.2 % short at tt, so the split waits longer. At code 63 at ss_cold the
# scaled timer's Vr falls to 9 mV after the first period and takes about
# 0.8 ms to climb back as the compensation recharges, which put the model
# 16.8 % off at code 56 with a wait of 0.4 ms.
SPLIT_SETTLE = 1.0e-3

# The transistor periods wait as long: at code 56 at ss_cold the scaled
# timer read 54.17 us from 0.6 ms and 54.80 us from 1.0 and 1.4 ms.
COMPARE_SETTLE = 1.0e-3

temp = float(os.environ["SIGNOFF_TEMP"])
vdd = float(os.environ["SIGNOFF_VDD"])
folder = Path(os.environ.get("SIGNOFF_DIR", "."))


# -----------------------------------------------------------------------------
# DAC and capacitor array
# -----------------------------------------------------------------------------
def passives_deck(deck_temp):
    lines = [f"Snarl DAC and capacitor array at {deck_temp} C",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {BLOCKS / 'snarl_rdac.spice'}",
             f".include {BLOCKS / 'snarl_cint.spice'}",
             f".temp {deck_temp}",
             f"Vdd vdd 0 {vdd}"]
    tc_bits = " ".join("vdd" if b else "0" for b in bits(TC_DESIGN, 4))
    for code in DAC_CODES:
        code_bits = " ".join("vdd" if b else "0" for b in bits(code, 6))
        lines.append(f"I{code} 0 top{code} 10n")
        lines.append(f"Xd{code} vdd 0 top{code} {code_bits} {tc_bits} snarl_rdac")
    # The array's current starts after the operating point and a 1 Tohm leak
    # gives it a DC path. A floating array made the operating point fall back
    # to gmin stepping, which left R at code 0 up to 2.4 % high.
    lines += ["Icap 0 vint pwl(0 0 1n 10n)", "Rcap vint 0 1T", "Xcint vint 0 snarl_cint",
              ".control", "op"]
    for code in DAC_CODES:
        lines.append(f"let r{code} = v(top{code}) / 10n")
        lines.append(f"echo r_code{code}_ohm = $&r{code}")
    for k in range(6):
        lines.append(f"let sw{k} = 1 / @m.xd0.xswc{k}.msky130_fd_pr__nfet_01v8[gds]")
        lines.append(f"echo r_sw{k}_ohm = $&sw{k}")
    lines += ["tran 1u 20u uic", "meas tran vcap find v(vint) at=20u",
              "let c_int = 10n * (20u - 0.5n) / vcap", "echo c_int_f = $&c_int", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def base_deck(deck_temp):
    """The DAC at code 0 and both ends of the TC code, operating point only."""
    lines = [f"Snarl DAC base at TC codes {TC_ENDS[0]} and {TC_ENDS[1]}, {deck_temp} C",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {BLOCKS / 'snarl_rdac.spice'}",
             f".temp {deck_temp}",
             f"Vdd vdd 0 {vdd}"]
    code_bits = " ".join("0" for _ in range(6))
    for tc in TC_ENDS:
        tc_bits = " ".join("vdd" if b else "0" for b in bits(tc, 4))
        lines.append(f"I{tc} 0 top{tc} 10n")
        lines.append(f"Xt{tc} vdd 0 top{tc} {code_bits} {tc_bits} snarl_rdac")
    lines += [".control", "op"]
    for tc in TC_ENDS:
        switches = " + ".join(f"1 / @m.xt{tc}.xswc{k}.msky130_fd_pr__nfet_01v8[gds]"
                              for k in range(6))
        lines += [f"let base{tc} = v(top{tc}) / 10n - ({switches})",
                  f"echo r_base_tc{tc}_ohm = $&base{tc}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run_passives(text, name, names):
    output = run_deck(text, name)
    trouble = re.search(r"^.*(?:singular matrix|stepping failed|[Ee]rror).*$", output, re.MULTILINE)
    if trouble:
        raise MeasurementError(f"{name}: {trouble.group(0).strip()}")
    return figures(output, names, name)


def passives(deck_temp, name):
    names = ([f"r_code{c}_ohm" for c in DAC_CODES] + [f"r_sw{k}_ohm" for k in range(6)]
             + ["c_int_f"])
    return run_passives(passives_deck(deck_temp), name, names)


def bases(deck_temp, name):
    found = run_passives(base_deck(deck_temp), name, [f"r_base_tc{tc}_ohm" for tc in TC_ENDS])
    return [found[f"r_base_tc{tc}_ohm"] for tc in TC_ENDS]


# -----------------------------------------------------------------------------
# Period split at the fit codes
# -----------------------------------------------------------------------------
def require_once(text, pattern, what):
    if len(re.findall(pattern, text, re.MULTILINE)) != 1:
        raise MeasurementError(f"benches/comp.sp has no single {what}")


def replace_once(text, pattern, new, what):
    require_once(text, pattern, what)
    return re.sub(pattern, lambda match: new, text, flags=re.MULTILINE)


def split_control(tag, stop):
    """Mean of each part over SPLIT_PERIODS periods after SPLIT_SETTLE."""
    conditions = {"release": "v(rst)=$half fall=1", "trip": "v(vint)=v(vr) rise=1",
                  "out": "v(out)=$half fall=1", "reset": "v(rst)=$half rise=1"}
    events = [("release", 0)]
    for n in range(SPLIT_PERIODS):
        events += [("trip", n), ("out", n), ("reset", n), ("release", n + 1)]

    lines = [f"  tran 20n {stop:.4g} 0 100n", f"  set from = {SPLIT_SETTLE:.4g}"]
    for event, n in events:
        lines += [f"  meas tran {event}{n}_{tag} when {conditions[event]} from=$from",
                  f"  set from = \"$&{event}{n}_{tag}\""]

    bounds = {"tau_rc": ("release", 0, "trip", 0), "kappa_tau1": ("trip", 0, "out", 0),
              "tau_buf": ("out", 0, "reset", 0), "tau_rst": ("reset", 0, "release", 1)}
    for part in PARTS:
        start, start_shift, end, end_shift = bounds[part]
        total = " + ".join(f"({end}{n + end_shift}_{tag} - {start}{n + start_shift}_{tag})"
                           for n in range(SPLIT_PERIODS))
        lines += [f"  let {part}_{tag} = ({total}) / {SPLIT_PERIODS}",
                  f"  echo {part}_{tag}_s = $&{part}_{tag}"]
    return lines


def split_deck(code, loaded):
    """The comparator deck at one code, with a second run under EXTRA_LOAD if loaded."""
    text = (ROOT / "benches" / "comp.sp").read_text()
    text = replace_once(text, r"^\.include \.\./blocks/snarl_osc\.spice$",
                        f".include {os.environ['SIGNOFF_HEADER']}\n{osc_netlist()}\n.temp {temp}",
                        "schematic include")
    for k, level in enumerate(bits(code, 6)):
        text = replace_once(text, rf"^Rc{k} (low|vdd) code{k} 1k$",
                            f"Rc{k} {'vdd' if level else 'low'} code{k} 1k", f"resistor Rc{k}")
    require_once(text, r"^Cmore voutp 0 0$", "load Cmore on the CG output")
    text = replace_once(text, r"^\.control$(?s:.*)", "", ".control section")

    stop = SPLIT_SETTLE + (SPLIT_PERIODS + 2) * 2.2 * TARGET_PERIOD
    lines = [".control", "  save v(vint) v(vr) v(out) v(rst)", f"  set half = {vdd / 2:g}"]
    lines += split_control("bare", stop)
    if loaded:
        lines += [f"  alter Cmore = {EXTRA_LOAD:.4g}"] + split_control("loaded", stop)
    return text + "\n".join(lines + [".endc", ".end"]) + "\n"


def split(code, loaded=False):
    output = run_deck(split_deck(code, loaded), f"split_code{code}")
    failed = re.findall(r"^.*(?:failed!|[Ee]rror).*$", output, re.MULTILINE)
    if failed:
        raise MeasurementError(f"split at code {code}: {failed[0].strip()}")
    names = [f"{part}_bare_s" for part in PARTS]
    if loaded:
        names.append("kappa_tau1_loaded_s")
    found = figures(output, names, f"split at code {code}")
    return {name.removesuffix("_s"): value for name, value in found.items()}


# -----------------------------------------------------------------------------
# Model in Icarus
# -----------------------------------------------------------------------------
def model_periods(params):
    overrides = ",\n        ".join(f".{k}({v:.9g})" for k, v in params.items())
    measures = "\n".join(
        f"        code = 6'd{c}; #1; @(posedge clk); @(posedge clk); t0 = $realtime;\n"
        f"        @(posedge clk); t1 = $realtime;\n"
        f"        $display(\"period_model_us_c{c} = %.6f\", (t1 - t0) / 1000.0);\n"
        f"        $display(\"r_model_ohm_c{c} = %.3f\", dut.resistance(6'd{c}, {temp}, 1.0));"
        for c in COMPARED_CODES)
    bench = f"""`timescale 1ns/1ps
module model_tb;
    logic [5:0] code = 6'd{COMPARED_CODES[0]};
    logic run = 1'b1;
    logic clk;
    real t0, t1;
    snarl_period #(
        {overrides}
    ) dut (.code(code), .tc(4'd{TC_DESIGN}), .temp_c({temp}), .tc_extra(0.0), .r_scale(1.0),
           .run(run), .clk(clk));
    initial begin
{measures}
        $finish;
    end
endmodule
"""
    work = folder / "icarus"
    work.mkdir(parents=True, exist_ok=True)
    (work / "model_tb.sv").write_text(bench)
    build = subprocess.run(["iverilog", "-g2012", "-o", "model_tb.vvp", "model_tb.sv",
                            str(MODEL_SOURCE)],
                           cwd=work, capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasurementError(f"iverilog failed: {build.stderr}")
    result = subprocess.run(["vvp", "-n", "model_tb.vvp"], cwd=work,
                            capture_output=True, text=True, timeout=600)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError("vvp failed")
    names = [f"{kind}_c{c}" for c in COMPARED_CODES
             for kind in ("period_model_us", "r_model_ohm")]
    found = figures(result.stdout, names, "icarus")
    return ({c: found[f"period_model_us_c{c}"] * 1e-6 for c in COMPARED_CODES},
            {c: found[f"r_model_ohm_c{c}"] for c in COMPARED_CODES})


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------
def fit():
    here = passives(temp, "passives")
    warm = passives(temp + TEMP_STEP, "passives_warm")
    r_dac = {c: here[f"r_code{c}_ohm"] for c in DAC_CODES}

    switches = [here[f"r_sw{k}_ohm"] for k in range(6)]
    switches_warm = [warm[f"r_sw{k}_ohm"] for k in range(6)]
    base, segments = fit_dac(r_dac, switches)
    base_warm, segments_warm = fit_dac({c: warm[f"r_code{c}_ohm"] for c in DAC_CODES},
                                       switches_warm)
    c_int = here["c_int_f"]

    # base TC at both ends of the TC code
    ends = zip(bases(temp, "bases"), bases(temp + TEMP_STEP, "bases_warm"))
    ends_tc = [tc_of(cold, warm, temp, temp + TEMP_STEP, temp) for cold, warm in ends]

    params = {"T_FIT_C": temp, "R_BASE": base,
              "TC_BASE": tc_of(base, base_warm, temp, temp + TEMP_STEP, temp),
              "TC_BASE_STEP": tc_step(ends_tc[0], ends_tc[1], TC_ENDS[0], TC_ENDS[1])}
    for k in range(6):
        params[f"R_SEG{k}"] = segments[k]
    params["TC_SEG"] = tc_of(sum(segments), sum(segments_warm), temp, temp + TEMP_STEP, temp)
    for k in range(6):
        params[f"R_SW{k}"] = switches[k]
    params["TC_SW"] = tc_of(sum(switches), sum(switches_warm), temp, temp + TEMP_STEP, temp)

    # Each part is a line in R over the fit codes, none of them a compared code.
    low = FIT_CODES[0]
    parts = {c: split(c, loaded=c == low) for c in FIT_CODES}
    r_fit = [dac_resistance(c, base, segments, switches) for c in FIT_CODES]
    lines = {part: fit_line(r_fit, [parts[c][f"{part}_bare"] for c in FIT_CODES])
             for part in PARTS}

    # C0 from the slope part of kappa*tau1 alone
    fixed_cmp = lines["kappa_tau1"][1]
    c0 = c0_from_load(parts[low]["kappa_tau1_bare"] - fixed_cmp,
                      parts[low]["kappa_tau1_loaded"] - fixed_cmp, EXTRA_LOAD)

    params["C_INT"] = c_int
    params["A_RC"] = lines["tau_rc"][0] / c_int
    params["TAU_RC_FIXED"] = lines["tau_rc"][1]
    params["C0"] = c0
    params["K_CMP"] = comparator_gain(lines["kappa_tau1"][0], c0, c_int, temp)
    params["TAU_CMP_FIXED"] = fixed_cmp
    params["K_BUF"] = buffer_gain(lines["tau_buf"][0], temp)
    params["TAU_BUF_FIXED"] = lines["tau_buf"][1]
    params["K_RST"] = buffer_gain(lines["tau_rst"][0], temp)
    params["TAU_RST_FIXED"] = lines["tau_rst"][1]
    return params, r_dac, parts


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------
def main():
    params, r_dac, parts = fit()
    model, r_model = model_periods(params)
    transistors = {c: period(c, temp, vdd, settle=COMPARE_SETTLE) for c in COMPARED_CODES}

    print(f"error_pct = {error_pct(model, transistors):.4f}")
    for c in COMPARED_CODES:
        print(f"period_model_us_c{c} = {model[c] * 1e6:.4f}")
        print(f"period_transistor_us_c{c} = {transistors[c] * 1e6:.4f}")
        print(f"error_pct_c{c} = {(model[c] / transistors[c] - 1) * 100:.4f}")
        print(f"r_model_ohm_c{c} = {r_model[c]:.7g}")
        print(f"r_dac_ohm_c{c} = {r_dac[c]:.7g}")
    for c in FIT_CODES:
        for part in PARTS:
            print(f"{part}_us_c{c} = {parts[c][part + '_bare'] * 1e6:.4f}")
    print(f"kappa_tau1_loaded_us_c{FIT_CODES[0]} = "
          f"{parts[FIT_CODES[0]]['kappa_tau1_loaded'] * 1e6:.4f}")

    # parameters as pasted into the module's defaults
    for name, value in params.items():
        print(f"{name} = {value:.7g}")

    # The logic bench runs the module's defaults, so they must stay the tt fit.
    if os.environ.get("SIGNOFF_CORNER") == "tt" and not os.environ.get("SIGNOFF_SEED"):
        source = MODEL_SOURCE.read_text()
        fit_code = re.findall(r"\bparameter\s+int\s+TC_FIT\s*=\s*(\d+)", source)
        if fit_code != [str(TC_DESIGN)]:
            raise MeasurementError(f"TC_FIT of the model is {fit_code}, not the fit's TC code "
                                   f"{TC_DESIGN}")
        worst = check_defaults(parse_defaults(source), params, DEFAULTS_LIMIT)
        print(f"defaults_off_pct = {worst * 100:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, subprocess.SubprocessError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
