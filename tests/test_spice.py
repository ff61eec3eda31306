import pytest

from denharm.spice import trim_code

CODES = """.param trim_code_typical = 7
.param trim_code_slow = 1
.param trim_code_fast = 14
"""


def test_trim_code_by_process_index(tmp_path):
    path = tmp_path / "codes.sp"
    path.write_text(CODES)
    assert [trim_code(index, path) for index in (0, 1, 2)] == [7, 1, 14]


def test_trim_code_missing(tmp_path):
    path = tmp_path / "codes.sp"
    path.write_text(CODES.replace(".param trim_code_slow = 1\n", ""))
    with pytest.raises(ValueError):
        trim_code(1, path)
    with pytest.raises(FileNotFoundError):
        trim_code(0, tmp_path / "absent.sp")
