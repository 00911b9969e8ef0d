import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


# VALUES AND FIGURES
def test_values_are_read_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ninl,tt,0.449267,%FS,schematic\ninl,ff_hot,0.227163,%FS,schematic\n")
    values = datasheet.read_values(path)
    assert datasheet.value(values, "inl", "ff_hot") == pytest.approx(0.227163)
    with pytest.raises(datasheet.RunError):
        datasheet.value(values, "inl", "ss_cold")


@pytest.mark.parametrize("case", ["values_garbled.csv", "values_short_row.csv", "values_no_header.csv", "absent.csv"])
def test_broken_values_fail(case):
    with pytest.raises(datasheet.RunError):
        datasheet.read_values(CASES / case)


def test_printed_figures_keep_nan(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("window not closed: hold never falls\nbias_ns = 10.095\nsettle_ns = nan\n")
    figures = datasheet.read_figures(path)
    assert figures["bias_ns"] == pytest.approx(10.095)
    assert math.isnan(datasheet.printed(figures, "settle_ns", path))
    with pytest.raises(datasheet.RunError):
        datasheet.printed(figures, "final_code", path)
    with pytest.raises(datasheet.RunError):
        datasheet.read_figures(tmp_path / "absent.log")


def test_supply_of_a_run(tmp_path):
    (tmp_path / "run.sp").write_text("* ss_cold\n.param vdd=1.71\n.include x\n.param vdd=1.71\n")
    assert datasheet.run_vdd(tmp_path) == pytest.approx(1.71)
    (tmp_path / "run.sp").write_text(".param vdd=1.71\n.param vdd=1.8\n")
    with pytest.raises(datasheet.RunError):
        datasheet.run_vdd(tmp_path)
    (tmp_path / "run.sp").write_text("* no supply\n")
    with pytest.raises(datasheet.RunError):
        datasheet.run_vdd(tmp_path)


def test_same_figure():
    assert datasheet.same(math.nan, math.nan)
    assert datasheet.same(0.449267, 0.4492671)
    assert not datasheet.same(0.449267, 0.898534)
    assert not datasheet.same(17.3, math.nan)


# WHOLE SCRIPT
def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit) as failure:
        datasheet.main([str(tmp_path / "absent"), str(tmp_path)])
    assert failure.value.code not in (0, None)


def test_run_folder_without_waveforms_fails_and_draws_nothing(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec/values.csv").write_text("row,where,value,unit,netlist\ninl,tt,0.449267,%FS,schematic\n")
    with pytest.raises(SystemExit) as failure:
        datasheet.main([str(run), str(tmp_path)])
    assert failure.value.code not in (0, None)
    assert not list(tmp_path.glob("*.png"))


def test_a_panel_with_reference_lines_alone_is_empty():
    drawing, (left, right) = datasheet.plt.subplots(1, 2)
    left.plot([0, 1, 2], [0.1, 0.2, 0.4])
    right.axhline(0, gid=datasheet.REFERENCE)
    right.plot([0, 1], [math.nan, 0.3])
    with pytest.raises(datasheet.RunError):
        datasheet.check_drawn(drawing, "test")
    right.plot([0, 1], [0.2, 0.3])
    datasheet.check_drawn(drawing, "test")
    datasheet.plt.close(drawing)


# MODEL SWEEP TABLES
def test_sweep_table_is_read_by_column(tmp_path):
    path = tmp_path / "model_sndr_level.csv"
    path.write_text("level_dbfs,sndr_db\n-12,58.5\n-6,64.25\n")
    assert datasheet.read_table(path, ("level_dbfs", "sndr_db")) == [[-12.0, -6.0], [58.5, 64.25]]


@pytest.mark.parametrize("text", ["sndr_db,level_dbfs\n-12,58.5\n-6,64.2\n", "level_dbfs,sndr_db\n-12,58.5\n-6,high\n",
                                  "level_dbfs,sndr_db\n-12,58.5\n", "level_dbfs,sndr_db\n-12\n-6,64.2\n"])
def test_broken_sweep_table_fails(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(datasheet.RunError):
        datasheet.read_table(path, ("level_dbfs", "sndr_db"))


def test_missing_sweep_table_fails(tmp_path):
    with pytest.raises(datasheet.RunError):
        datasheet.read_table(tmp_path / "absent.csv", ("level_dbfs", "sndr_db"))
