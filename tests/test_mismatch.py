# =============================================================================
# test_mismatch.py  Summary of mismatch samples of the tc bench
# =============================================================================

import pytest

from snarl.mismatch import SummaryError, main, read_figures, sample_ranges, samples, summary

LOG = """trim_code = {code}
freq_m20c_hz = 32564.49
freq_2p5c_hz = 32730.12
freq_27c_hz = 32835.55
freq_47p5c_hz = 32858.01
freq_70c_hz = 32790.40
box_ppm = {box}
"""


def run_folder(root, entries, nominal=True):
    """A run folder laid out as signoff sim leaves it, with `entries` of
    (sample, code, box_ppm)."""
    spec = root / "spec"
    rows = ["row,where,value,unit,netlist"]
    if nominal:
        folder = spec / "tc" / "tt_vdd_1.8"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(LOG.format(code=29, box=99.9))
        rows.append("box_tc,tt,99.9,ppm/C,schematic")
    for number, code, box in entries:
        folder = spec / "tc" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(LOG.format(code=code, box=box))
    (spec / "values.csv").write_text("\n".join(rows) + "\n")

    # what signoff sim prints, ranges over the samples
    codes = [code for _, code, _ in entries] or [0]
    boxes = [box for _, _, box in entries] or [0.0]
    (root / "sim.log").write_text(
        "tc tt vdd=1.8: trim_code=29, freq_m20c_hz=32396, box_ppm=99.9\n"
        f"tc tt mismatch: trim_code={min(codes)}..{max(codes)}(sigma 3.54), "
        f"freq_m20c_hz=32099..32564(sigma 329), box_ppm={min(boxes)}..{max(boxes)}(sigma 168)\n"
        "row box_tc, met on the schematic: 99.9 ppm/C (at most 300) at tt vdd=1.8\n")
    return root


def test_each_sample_in_order(tmp_path):
    # the nominal run's figures must not be taken for a sample's
    run_folder(tmp_path, [(10002, 24, 130.4), (10001, 31, 85.2)])
    result = samples(tmp_path, tmp_path / "sim.log", expected=2)
    assert list(result) == [10001, 10002]
    assert result[10001] == {"trim_code": 31, "box_ppm": 85.2}
    assert result[10002] == {"trim_code": 24, "box_ppm": 130.4}


def test_summary_file(tmp_path, capsys):
    run_folder(tmp_path, [(10001, 31, 85.2), (10002, 24, 130.4)])
    assert main([str(tmp_path), "--log", str(tmp_path / "sim.log"), "--samples", "2",
                 "--command", "signoff sim x"]) == 0
    text = (tmp_path / "summary.txt").read_text()
    assert text == capsys.readouterr().out
    lines = text.splitlines()
    assert lines[1] == "Run: signoff sim x"
    assert lines[4].split() == ["10001", "31", "85.2"]
    assert lines[5].split() == ["10002", "24", "130.4"]
    assert lines[-1] == "box_ppm from 85.2 to 130.4 over 2 samples"


def test_wrong_sample_count_fails(tmp_path):
    run_folder(tmp_path, [(10001, 31, 85.2)])
    with pytest.raises(SummaryError):
        samples(tmp_path, tmp_path / "sim.log", expected=6)
    assert main([str(tmp_path), "--log", str(tmp_path / "sim.log"), "--samples", "6",
                 "--command", "x"]) == 1
    assert not (tmp_path / "summary.txt").exists()


def test_no_samples_fail(tmp_path):
    run_folder(tmp_path, [])
    with pytest.raises(SummaryError):
        samples(tmp_path, tmp_path / "sim.log")
    with pytest.raises(SummaryError):
        samples(tmp_path / "none", tmp_path / "sim.log")


def test_garbled_log_fails(tmp_path):
    run_folder(tmp_path, [(10001, 31, 85.2)])
    log = tmp_path / "spec" / "tc" / "tt_sample_10001" / "command.log"
    log.write_text(log.read_text() + "Traceback (most recent call last):\n")
    with pytest.raises(SummaryError):
        samples(tmp_path, tmp_path / "sim.log")


def test_missing_figure_fails(tmp_path):
    run_folder(tmp_path, [(10001, 31, 85.2)])
    log = tmp_path / "spec" / "tc" / "tt_sample_10001" / "command.log"
    log.write_text("trim_code = 31\n")
    with pytest.raises(SummaryError):
        samples(tmp_path, tmp_path / "sim.log")
    log.unlink()
    with pytest.raises(SummaryError):
        samples(tmp_path, tmp_path / "sim.log")


def test_folders_and_printed_ranges_must_agree(tmp_path):
    # a stale sample folder, or a figure read from the wrong line, shows here
    run_folder(tmp_path, [(10001, 31, 85.2), (10002, 24, 130.4)])
    log = tmp_path / "sim.log"
    log.write_text(log.read_text().replace("box_ppm=85.2..130.4", "box_ppm=58.2..130.4"))
    with pytest.raises(SummaryError):
        samples(tmp_path, log)
    log.write_text(log.read_text().replace("box_ppm=58.2..130.4", "box_ppm=85.2..n/a"))
    with pytest.raises(SummaryError):
        samples(tmp_path, log)
    log.write_text("row box_tc, met\n")
    with pytest.raises(SummaryError):
        samples(tmp_path, log)


def test_ranges_of_the_printed_line(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("cal tt mismatch: t_rel=0.001..0.001(sigma 5.77e-10), "
                   "i_avg=-7.0444e-08..-6.3234e-08(sigma 4.16e-09), fail_level=0, "
                   "code=30..36(sigma 3.46)\n")
    ranges = sample_ranges(log, "cal", "tt")
    assert ranges["i_avg"] == (-7.0444e-08, -6.3234e-08)
    assert ranges["fail_level"] == (0.0, 0.0)
    assert ranges["code"] == (30.0, 36.0)


def test_figure_printed_twice_or_not_a_code_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("box_ppm = 1.0\nbox_ppm = 2.0\n")
    with pytest.raises(SummaryError):
        read_figures(log)
    run_folder(tmp_path / "run", [(10001, 64, 85.2)])
    with pytest.raises(SummaryError):
        samples(tmp_path / "run", tmp_path / "run" / "sim.log")


def test_summary_text_of_one_sample():
    text = summary({7: {"trim_code": 30, "box_ppm": 101.26}}, "cmd")
    assert text.splitlines()[4].split() == ["7", "30", "101.3"]
