# ------------------------------------------------------------------
#  test_table.py   wrdata table and meta file reader
# ------------------------------------------------------------------
import numpy as np
import pytest

from wgmeas.table import DataError, read_meta, read_table

NGSPICE_TABLE = (
    " time            v(a)            i(vsense)      \n"
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
    " 1.00000000e-07  6.28318489e-04  -6.28318489e-07 \n"
    " 2.00000000e-07  1.25663673e-03  1.25663673e-06 \n"
)


def write(tmp_path, text, name="record.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------
#  tables
# ------------------------------------------------------------------
def test_reads_columns_by_name(tmp_path):
    data = read_table(write(tmp_path, NGSPICE_TABLE), ("time", "i(vsense)"))
    assert list(data) == ["time", "v(a)", "i(vsense)"]
    np.testing.assert_array_equal(data["time"], [0.0, 1e-7, 2e-7])
    assert data["i(vsense)"][1] == -6.28318489e-07


def test_error_is_value_error():
    assert issubclass(DataError, ValueError)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time  v(a)\n", "no data rows"),
    (" time  v(a)\n 0 1\n 1e-9 abc\n", "line 3 is not numeric"),
    (" time  v(a)\n 0 1\n 1e-9\n", "line 3 has 1 fields"),
    (" time  v(a)\n 0 1\n 1e-9 1 2\n", "line 3 has 3 fields"),
    (" time  v(a)\n 0 nan\n", "non-finite"),
    (" time  v(a)\n 0 -inf\n", "non-finite"),
    (" 0 1\n 1 2\n", "wr_vecnames"),
    (" time v(a) time i(vsense)\n 0 1 0 2\n", "wr_singlescale"),
    ("\x00\x01\x02garbage\n\x03 4\n", "line 2"),
])
def test_rejects_bad_table(tmp_path, text, message):
    with pytest.raises(DataError, match=message):
        read_table(write(tmp_path, text))


def test_missing_column_is_named(tmp_path):
    with pytest.raises(DataError, match=r"missing column v\(vid\)") as error:
        read_table(write(tmp_path, NGSPICE_TABLE), ("time", "v(vid)"))
    assert "i(vsense)" in str(error.value)


def test_missing_file(tmp_path):
    with pytest.raises(DataError, match="not found"):
        read_table(tmp_path / "absent.dat")


# ------------------------------------------------------------------
#  meta files
# ------------------------------------------------------------------
def test_reads_meta(tmp_path):
    meta = read_meta(write(tmp_path, "rng = 1\nf0 = 1.000000e+05\n\n"
                           "periods = 4\nlabels = cm_lo,cm_mid,cm_hi\n",
                           "meta.txt"))
    assert meta.number("rng") == 1.0
    assert meta.number("f0") == 1e5
    assert meta.count("periods") == 4
    assert meta.text("labels") == "cm_lo,cm_mid,cm_hi"
    assert meta.number("dv", 0.01) == 0.01


@pytest.mark.parametrize("text, call, message", [
    ("rng = 1\n", lambda meta: meta.number("vdd"), "no line for vdd"),
    ("vdd = 3.3V\n", lambda meta: meta.number("vdd"), "not a finite"),
    ("vdd = nan\n", lambda meta: meta.number("vdd"), "not a finite"),
    ("periods = 2.5\n", lambda meta: meta.count("periods"), "whole number"),
    ("periods = 0\n", lambda meta: meta.count("periods"), "whole number"),
])
def test_rejects_bad_meta_value(tmp_path, text, call, message):
    meta = read_meta(write(tmp_path, text, "meta.txt"))
    with pytest.raises(DataError, match=message):
        call(meta)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("rng = 1\nvdd 3.3\n", "line 2 is not 'name = value'"),
    ("rng =\n", "line 1 is not"),
    ("= 1\n", "line 1 is not"),
    ("rng = 1\nrng = 0\n", "rng is given twice"),
])
def test_rejects_bad_meta_file(tmp_path, text, message):
    with pytest.raises(DataError, match=message):
        read_meta(write(tmp_path, text, "meta.txt"))


def test_missing_meta(tmp_path):
    with pytest.raises(DataError, match="not found"):
        read_meta(tmp_path / "meta.txt")
