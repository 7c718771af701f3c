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


def model_run(folder, name, scale):
    """A model run's log whose figures are scale times a fixed set, for every mode."""
    import resolution_table

    (folder / name).mkdir()
    lines = []
    for _, cycles in resolution_table.MODES:
        suffix = resolution_table.tag(cycles)
        lines += [f"count_step{suffix}_c = {scale * 640 / cycles}", f"noise_temp_sigma{suffix}_c = {scale * 0.01}",
                  f"temp_error{suffix}_c = {scale * 1.0}", f"temp_error_inv{suffix}_c = {scale * 0.5}",
                  f"flat_step{suffix}_c = {scale * 0.2}"]
    (folder / name / "command.log").write_text("\n".join(lines) + "\n")


def test_resolution_table_takes_means_at_tt_and_worst_everywhere(tmp_path):
    import resolution_table

    # tt nominal and one tt sample at 1 and 3 (mean 2), ss_cold above both, ff_hot below: unequal in both orders
    for name, scale in (("tt", 1.0), ("ss_cold_sample_1", 4.0), ("tt_sample_1", 3.0), ("ff_hot_sample_1", 0.5)):
        model_run(tmp_path, name, scale)
    table = {row[1]: row for row in resolution_table.rows(resolution_table.read_runs(str(tmp_path)))}
    assert sorted(table) == [128, 1024, 4096, 16384]
    osr, cycles, milliseconds, step, noise, offset, inverse, flat = table[1024]
    assert (osr, milliseconds) == (1, pytest.approx(1.028))
    assert step == pytest.approx(2 * 0.625)
    assert noise == pytest.approx(0.02)
    assert (offset, inverse, flat) == (pytest.approx(4.0), pytest.approx(2.0), pytest.approx(0.8))
    assert table[16384][2] == pytest.approx(16.388)


def test_resolution_table_fails_on_a_missing_figure_or_no_run(tmp_path):
    import resolution_table

    with pytest.raises(resolution_table.TableError):
        resolution_table.read_runs(str(tmp_path))
    model_run(tmp_path, "tt", 1.0)
    log = tmp_path / "tt" / "command.log"
    log.write_text(log.read_text().replace("temp_error_inv_4096_c", "garbled"))
    with pytest.raises(resolution_table.TableError):
        resolution_table.rows(resolution_table.read_runs(str(tmp_path)))
    log.write_text("")
    with pytest.raises(resolution_table.TableError):
        resolution_table.rows(resolution_table.read_runs(str(tmp_path)))


def test_a_hot_only_row_has_no_typical_value(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, [("sleep_current_hot", "ff_hot", 0.58)])
    read = datasheet_table.read_values(values)
    assert datasheet_table.summary(read["sleep_current_hot"], typical_needed=False) == (0.58, None, 0.58)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.summary(read["sleep_current_hot"])
