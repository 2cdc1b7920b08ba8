"""Headed table reader"""

import numpy as np
import pytest

from kowtrim.tables import TableError, read_table


def test_table_is_read_under_its_header(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text(" ctrim f_res_hz\n 0 1.93e9\n\n 1 1.90e9\n")
    assert np.array_equal(read_table(path, ("ctrim", "f_res_hz")), [[0, 1.93e9], [1, 1.90e9]])


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no such file"),
        ("f_res_hz ctrim\n0 1.93e9\n", "the first line does not read 'ctrim f_res_hz'"),
        ("ctrim f_res_hz\n0 1.93e9\n1\n", "line 3: 1 fields where the table has 2"),
        ("ctrim f_res_hz\n0 1.93e9x\n", "line 2: '0 1.93e9x' does not hold numbers only"),
        ("ctrim f_res_hz\n0 inf\n", "line 2: '0 inf' is not finite"),
        ("ctrim f_res_hz\n", "no rows"),
    ],
)
def test_bad_table_fails(tmp_path, text, message):
    path = tmp_path / "curve.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(TableError, match=message):
        read_table(path, ("ctrim", "f_res_hz"))
