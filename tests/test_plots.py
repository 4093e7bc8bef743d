"""The datasheet plots' readers: worst-sample picker, leg resistance table, and missing or garbled runs."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT / "doc"))
import plot_datasheet as plots  # noqa: E402


def linearity_runs(folder, values):
    """command.log of each {(corner, sample): trimmed INL} under folder/linearity."""
    bench = folder / "linearity"
    for (corner, sample), value in values.items():
        run = bench / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"inl_trimmed_lsb = {value}\ndnl_trimmed_lsb = 0.9\ninl_untrimmed_lsb = 2.0\n")
    return bench


@pytest.mark.parametrize("values, worst", [
    ({("tt", 1): 0.21, ("tt", 12): 0.33, ("ss_cold", 2): 0.30, ("ff_hot", 19): 0.25}, ("tt", 12, 0.33)),
    ({("tt", 1): 0.21, ("tt", 12): 0.30, ("ss_cold", 2): 0.33, ("ff_hot", 19): 0.25}, ("ss_cold", 2, 0.33)),
    ({("tt", 1): 0.21, ("tt", 12): 0.25, ("ss_cold", 2): 0.30, ("ff_hot", 19): 0.33}, ("ff_hot", 19, 0.33)),
])
def test_worst_sample_is_the_largest_trimmed_inl(tmp_path, values, worst):
    corner, sample, folder, value = plots.worst_sample(linearity_runs(tmp_path, values))
    assert (corner, sample, value) == worst
    assert folder.name == f"{worst[0]}_sample_{worst[1]}"


def test_sample_numbers_are_read_as_numbers(tmp_path):
    bench = linearity_runs(tmp_path, {("tt", 2): 0.1, ("tt", 10): 0.4, ("tt", 9): 0.2})
    assert [sample for _, sample, _ in plots.sample_runs(bench)] == [2, 9, 10]


def test_missing_command_log_fails(tmp_path):
    bench = linearity_runs(tmp_path, {("tt", 1): 0.2})
    (bench / "tt_sample_2").mkdir()
    with pytest.raises(plots.PlotError, match="command.log"):
        plots.worst_sample(bench)


def test_garbled_figure_fails(tmp_path):
    bench = linearity_runs(tmp_path, {("tt", 1): 0.2, ("tt", 2): "nan"})
    with pytest.raises(plots.PlotError):
        plots.worst_sample(bench)
    (bench / "tt_sample_2" / "command.log").write_text("inl_trimmed_lsb = 0.3x\n")
    with pytest.raises(plots.PlotError):
        plots.worst_sample(bench)


def test_empty_bench_fails(tmp_path):
    (tmp_path / "linearity").mkdir()
    with pytest.raises(plots.PlotError):
        plots.worst_sample(tmp_path / "linearity")
    with pytest.raises(plots.PlotError):
        plots.corners(tmp_path / "linearity")


TRIM_LOG = """No. of Data Rows : 1
--------------------------------------------------------------------------------
Index   resistance      
--------------------------------------------------------------------------------
{rows}
trim_up_pct = 0.59
"""


def trim_log(path, count=16, garble=None):
    rows = [f"{code}\t{85000.0 - 60.0 * code:.10e}\t" for code in range(count)]
    if garble is not None:
        rows[garble] = f"{garble}\tnan-ish\t"
    path.write_text(TRIM_LOG.format(rows="\n".join(rows)))
    return path


def test_leg_resistance_is_read_in_code_order(tmp_path):
    found = plots.leg_resistance(trim_log(tmp_path / "run.log"))
    assert found[0] == pytest.approx(85000.0)
    assert found[15] == pytest.approx(85000.0 - 900.0)
    assert np.all(np.diff(found) < 0)


@pytest.mark.parametrize("count, garble", [(15, None), (16, 4)])
def test_short_or_garbled_resistance_table_fails(tmp_path, count, garble):
    with pytest.raises(plots.PlotError):
        plots.leg_resistance(trim_log(tmp_path / "run.log", count, garble))


def test_missing_run_or_file_exits_with_a_message(tmp_path):
    with pytest.raises(SystemExit, match="plot_datasheet: .* is not a folder"):
        plots.main([str(tmp_path / "none"), "--run", "test", "--out", str(tmp_path)])
    run = tmp_path / "run"
    (run / "netlists").mkdir(parents=True)
    (run / "netlists" / "dac_core.spice").write_text("* extracted\n")
    linearity_runs(run / "spec", {("tt", 1): 0.2})
    with pytest.raises(SystemExit, match="model_trimmed.txt does not exist"):
        plots.main([str(run), "--run", "test", "--out", str(tmp_path)])
    assert not list(tmp_path.glob("*.png"))


def test_source_names_extracted_and_schematic_cells(tmp_path):
    (tmp_path / "netlists").mkdir()
    for name in ("dac_core.spice", "opamp.schematic.spice", "thermo_decoder.schematic.spice"):
        (tmp_path / "netlists" / name).write_text("*\n")
    kinds = plots.source(tmp_path)
    assert kinds == {"dac_core": "extracted", "opamp": "schematic", "thermo_decoder": "schematic"}
    assert plots.blocks_label(kinds) == "extracted core, other blocks schematic"
    assert plots.blocks_label({"dac_core": "extracted", "opamp": "schematic"}) == "extracted core, opamp schematic"
