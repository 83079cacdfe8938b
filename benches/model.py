# =============================================================================
# model.py  Period model against the transistor timer
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from snarl.model import (buffer_gain, c0_from_load, comparator_gain, error_pct,  # noqa: E402
                         fit_dac, tc_of)
from snarl.period import MeasurementError  # noqa: E402
from snarl.sim import (BLOCKS, ROOT, TC_DESIGN, bits, osc_netlist, period,  # noqa: E402
                       printed_figures as figures, run_deck)

CODES = (8, 28, 56)
DAC_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
EXTRA_LOAD = 30e-15
TEMP_STEP = 20.0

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
    lines += ["Icap 0 vint 10n", "Xcint vint 0 snarl_cint", ".ic v(vint)=0",
              ".control", "op"]
    for code in DAC_CODES:
        lines.append(f"let r{code} = v(top{code}) / 10n")
        lines.append(f"echo r_code{code}_ohm = $&r{code}")
    for k in range(6):
        lines.append(f"let sw{k} = 1 / @m.xd0.xswc{k}.msky130_fd_pr__nfet_01v8[gds]")
        lines.append(f"echo r_sw{k}_ohm = $&sw{k}")
    lines += ["tran 1u 20u uic", "meas tran vcap find v(vint) at=20u",
              "let c_int = 10n * 20u / vcap", "echo c_int_f = $&c_int", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def passives(deck_temp, name):
    output = run_deck(passives_deck(deck_temp), name)
    names = ([f"r_code{c}_ohm" for c in DAC_CODES] + [f"r_sw{k}_ohm" for k in range(6)]
             + ["c_int_f"])
    return figures(output, names, name)


# -----------------------------------------------------------------------------
# Comparator at code 28
# -----------------------------------------------------------------------------
def comparator():
    text = (ROOT / "benches" / "comp.sp").read_text()
    schematic = ".include ../blocks/snarl_osc.spice"
    if text.count(schematic) != 1:
        raise MeasurementError(f"benches/comp.sp has no single line '{schematic}' to replace")
    text = text.replace(schematic,
                        f".include {os.environ['SIGNOFF_HEADER']}\n{osc_netlist()}\n.temp {temp}")
    output = run_deck(text, "comparator")
    return figures(output, ["tau_rc_us", "kappa_tau1_us", "tau_buf_us", "tau_rst_us",
                            "kappa_tau1_more_us"], "comparator")


# -----------------------------------------------------------------------------
# Model in Icarus
# -----------------------------------------------------------------------------
def model_periods(params):
    overrides = ",\n        ".join(f".{k}({v:.9g})" for k, v in params.items())
    measures = "\n".join(
        f"        code = 6'd{c}; #1; @(posedge clk); @(posedge clk); t0 = $realtime;\n"
        f"        @(posedge clk); t1 = $realtime;\n"
        f"        $display(\"period_model_us_c{c} = %.6f\", (t1 - t0) / 1000.0);"
        for c in CODES)
    bench = f"""`timescale 1ns/1ps
module model_tb;
    logic [5:0] code = 6'd28;
    logic run = 1'b1;
    logic clk;
    real t0, t1;
    snarl_period #(
        {overrides}
    ) dut (.code(code), .temp_c({temp}), .r_scale(1.0), .run(run), .clk(clk));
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
                            str(ROOT / "model" / "snarl_period.sv")],
                           cwd=work, capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasurementError(f"iverilog failed: {build.stderr}")
    result = subprocess.run(["vvp", "-n", "model_tb.vvp"], cwd=work,
                            capture_output=True, text=True, timeout=600)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError("vvp failed")
    found = figures(result.stdout, [f"period_model_us_c{c}" for c in CODES], "icarus")
    return {c: found[f"period_model_us_c{c}"] * 1e-6 for c in CODES}


# -----------------------------------------------------------------------------
# Fit and comparison
# -----------------------------------------------------------------------------
def main():
    here = passives(temp, "passives")
    warm = passives(temp + TEMP_STEP, "passives_warm")
    comp = comparator()

    switches = [here[f"r_sw{k}_ohm"] for k in range(6)]
    switches_warm = [warm[f"r_sw{k}_ohm"] for k in range(6)]
    base, segments = fit_dac({c: here[f"r_code{c}_ohm"] for c in DAC_CODES}, switches)
    base_warm, segments_warm = fit_dac({c: warm[f"r_code{c}_ohm"] for c in DAC_CODES},
                                       switches_warm)
    c_int = here["c_int_f"]

    params = {"T_FIT_C": temp, "R_BASE": base,
              "TC_BASE": tc_of(base, base_warm, temp, temp + TEMP_STEP, temp),
              "TC_SEG": tc_of(sum(segments), sum(segments_warm), temp, temp + TEMP_STEP, temp),
              "TC_SW": tc_of(sum(switches), sum(switches_warm), temp, temp + TEMP_STEP, temp),
              "C_INT": c_int}
    for k in range(6):
        params[f"R_SEG{k}"] = segments[k]
        params[f"R_SW{k}"] = switches[k]

    r28 = base + sum(segments[k] if 28 >> k & 1 else switches[k] for k in range(6))
    c0 = c0_from_load(comp["kappa_tau1_us"], comp["kappa_tau1_more_us"], EXTRA_LOAD)
    params["A_RC"] = comp["tau_rc_us"] * 1e-6 / (r28 * c_int)
    params["C0"] = c0
    params["K_CMP"] = comparator_gain(comp["kappa_tau1_us"] * 1e-6, r28, c0, c_int, temp)
    params["K_BUF"] = buffer_gain(comp["tau_buf_us"] * 1e-6, r28, temp)
    params["TAU_RST"] = comp["tau_rst_us"] * 1e-6

    model = model_periods(params)
    transistors = {c: period(c, temp, vdd) for c in CODES}

    print(f"error_pct = {error_pct(model, transistors):.4f}")
    print(f"r_base_ohm = {base:.6g}")
    for k in range(6):
        print(f"r_seg{k}_ohm = {segments[k]:.6g}")
        print(f"r_sw{k}_ohm = {switches[k]:.6g}")
    print(f"tc_base_ppm = {params['TC_BASE'] * 1e6:.2f}")
    print(f"tc_seg_ppm = {params['TC_SEG'] * 1e6:.2f}")
    print(f"tc_sw_ppm = {params['TC_SW'] * 1e6:.2f}")
    print(f"c_int_pf = {c_int * 1e12:.5g}")
    print(f"a_rc = {params['A_RC']:.5g}")
    print(f"c0_ff = {c0 * 1e15:.4g}")
    print(f"k_cmp = {params['K_CMP']:.5g}")
    print(f"k_buf_s_k_per_ohm = {params['K_BUF']:.5g}")
    print(f"tau_rst_us = {params['TAU_RST'] * 1e6:.4g}")
    for c in CODES:
        print(f"period_model_us_c{c} = {model[c] * 1e6:.4f}")
        print(f"period_transistor_us_c{c} = {transistors[c] * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, subprocess.SubprocessError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
