# ----------------------------------------------------------------------------
# test_tables.py  datasheet corner table
# ----------------------------------------------------------------------------
import pytest

from ocatten import tables

LIMITS = """
[[spec]]
name = "gain"
figure = "states.gain_min_db"
min = 2.0
[[spec]]
name = "error"
figure = "mc_bits.bit_err_db"
max = 0.3
"""


def write(tmp_path, rows):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    return tables.read(values), tables.limits_of(limits)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_both_orders(tmp_path, order):
    rows = ["gain,tt,3.0,dB,schematic", "gain,tt,2.5,dB,schematic",
            "error,ss_cold sample 1,0.10,dB,schematic", "error,ss_cold sample 2,0.25,dB,schematic"][::order]
    text = tables.table(*write(tmp_path, rows))
    assert "| gain | min 2 | 2.5 |" in text
    assert "| error | max 0.3 |  | 0.25 |" in text


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="unknown corner"):
        write(tmp_path, ["gain,nokit_corner,3.0,dB,schematic"])


def test_garbled_values_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row;where;value\n")
    with pytest.raises(ValueError, match="unexpected columns"):
        tables.read(values)


def test_rows_of_two_files_in_order(tmp_path):
    locked = tmp_path / "locked.toml"
    locked.write_text(LIMITS)
    own = tmp_path / "own.toml"
    own.write_text('[[spec]]\nname = "margin"\nfigure = "bias_loop.phase_margin_deg"\nmin = 45.0\n')
    rows = tables.limits_of(locked, own)
    assert [name for name, _ in rows] == ["gain", "error", "margin"]
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nmargin,ss_cold_bcs,61.0,deg,extracted\n")
    assert "| margin | min 45 |  |  |  |  | 61 | deg | extracted |" in tables.table(tables.read(values), rows)


def test_file_with_no_rows_fails(tmp_path):
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(ValueError, match="no \\[\\[spec\\]\\] rows"):
        tables.limits_of(empty)
