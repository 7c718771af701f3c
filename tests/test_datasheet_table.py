import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet_table  # noqa: E402


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},C,schematic\n"
                                                            for row, where, value in rows))


def test_least_typical_and_greatest_over_corners_and_samples(tmp_path):
    values = tmp_path / "values.csv"
    # tt samples 1.0 and 3.0 (mean 2.0), ss_cold 0.5, ff_hot 4.0: unequal in both orders
    write_values(values, [("temperature_error", "tt sample 1", 1.0), ("temperature_error", "ss_cold sample 1", 0.5),
                          ("temperature_error", "tt sample 2", 3.0), ("temperature_error", "ff_hot sample 1", 4.0)])
    read = datasheet_table.read_values(values)
    assert datasheet_table.summary(read["temperature_error"]) == (0.5, 2.0, 4.0)
    write_values(values, [("temperature_error", "ff_hot sample 1", 0.5), ("temperature_error", "tt", 2.0),
                          ("temperature_error", "ss_cold sample 1", 4.0)])
    assert datasheet_table.summary(datasheet_table.read_values(values)["temperature_error"]) == (0.5, 2.0, 4.0)


def test_missing_row_or_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, [("temperature_error", "tt", 1.0)])
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(datasheet_table.read_values(values), {})
    write_values(values, [("temperature_error", "tt", "n/a")])
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(values)
    script = os.path.join(ROOT, "doc", "datasheet_table.py")
    assert subprocess.run([sys.executable, script, str(tmp_path / "none.csv")]).returncode != 0


def test_three_sigma_row_takes_the_larger_end(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text('row,where,value,unit,netlist\ndvbe_spread,"tt, 3sigma of 30 samples",-0.063,%,schematic\n'
                      'dvbe_spread,"tt, 3sigma of 30 samples",0.045,%,schematic\n')
    read = datasheet_table.read_values(values)
    assert datasheet_table.spread_value(read["dvbe_spread"]) == pytest.approx(0.063)
