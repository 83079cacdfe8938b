# =============================================================================
# test_waveform.py  Reading wrdata tables
# =============================================================================

import pytest

from snarl.waveform import WaveformError, read_wrdata


def test_two_vectors(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-6 1.5 1e-6 2.5\n")
    time, (first, second) = read_wrdata(path, columns=2)
    assert list(time) == [0.0, 1e-6]
    assert list(first) == [1.0, 1.5]
    assert list(second) == [2.0, 2.5]


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "none.txt")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0\n 1e-6 nope\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0 3.0\n 1e-6 1.0 3.0\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)
