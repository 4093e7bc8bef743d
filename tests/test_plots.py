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


# Noise density and steps files

def density_file(path, names, rows):
    path.write_text("# " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


@pytest.mark.parametrize("order", [["opamp", "feedback"], ["feedback", "opamp"]])
def test_noise_columns_are_read_by_their_header(tmp_path, order):
    names = ["frequency_hz", "total_v2_per_hz", "kit_v2_per_hz"] + [f"{group}_v2_per_hz" for group in order]
    density = {"opamp": 4e-16, "feedback": 1e-16}
    rows = [[frequency, 5e-16, -1e-18] + [density[group] for group in order] for frequency in (1.0, 10.0, 100.0)]
    found = plots.noise_table(density_file(tmp_path / "noise_density_512.txt", names, rows))
    assert found["opamp"] == pytest.approx([4e-16] * 3)
    assert found["feedback"] == pytest.approx([1e-16] * 3)
    assert found["frequency_hz"][-1] == 100.0


def test_negative_group_noise_or_a_missing_header_fails(tmp_path):
    names = ["frequency_hz", "total_v2_per_hz", "kit_v2_per_hz", "opamp_v2_per_hz"]
    rows = [[1.0, 5e-16, 5e-16, -4e-16], [10.0, 5e-16, 5e-16, 4e-16]]
    with pytest.raises(plots.PlotError, match="negative density of opamp"):
        plots.noise_table(density_file(tmp_path / "negative.txt", names, rows))
    path = tmp_path / "bare.txt"
    path.write_text("1 5e-16 5e-16 4e-16\n10 5e-16 5e-16 4e-16\n")
    with pytest.raises(plots.PlotError):
        plots.noise_table(path)
    with pytest.raises(plots.PlotError):
        plots.noise_table(tmp_path / "none.txt")


def steps_file(path, edges_line):
    path.write_text(f"# time_s out_v sum_v vcm_v\n{edges_line}\n0 1.4 1.4 1.4\n1e-6 1.9 1.4 1.4\n")
    return path


def test_step_edges_are_read_from_the_header(tmp_path):
    path = steps_file(tmp_path / "steps_waveforms.txt", "# pin edges (s): rise_full 1e-06 fall_full 4e-06 rise_carry 7e-06")
    assert plots.step_edges(path) == {"rise_full": 1e-6, "fall_full": 4e-6, "rise_carry": 7e-6}


@pytest.mark.parametrize("edges_line", ["# pin edges (s): rise_full", "# pin edges (s): rise_full soon", "# nothing here"])
def test_garbled_step_edges_fail(tmp_path, edges_line):
    with pytest.raises(plots.PlotError):
        plots.step_edges(steps_file(tmp_path / "steps_waveforms.txt", edges_line))
