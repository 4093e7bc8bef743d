"""The README's results table, read from a signoff run's report and values."""

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "doc"))
import results_table  # noqa: E402


def config():
    return CASES / "results_config.toml"


def lines(run):
    return results_table.table_rows(run, config())


def test_rows_carry_the_worst_figure_and_the_typical_value():
    found = lines(CASES / "results_run")
    assert found[0] == "| settling | at most 2 us | 0.5985 us | ss_hot | 0.435 us | transistors, extracted core | pass |"
    assert found[1] == ("| inl_trimmed | at most 1 LSB | 0.2777 LSB | ff_hot sample 19 | 0.2 LSB (median of 3) "
                        "| model, extracted core | pass |")


def test_a_reported_row_gives_its_range_and_is_marked_as_our_own():
    assert lines(CASES / "results_run")[2] == "| decoder_delay (own) | reported | 3.537 to 7.136 ns |  | 4.92 ns | shifters and decoder, schematic | pass |"


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "results_run", run)
    return run


def with_first_item(tmp_path, key, value):
    run = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"][0][key] = value
    (run / "report.json").write_text(json.dumps(report))
    return run


def test_garbled_row_text_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        lines(with_first_item(tmp_path, "text", "met, about half a microsecond"))


def test_missing_report_or_values_fail(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(results_table.TableError):
        lines(run)
    with pytest.raises(results_table.TableError):
        lines(tmp_path / "nothing")


def test_a_row_that_the_configuration_lacks_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        lines(with_first_item(tmp_path, "name", "settling_fast"))


def test_the_table_replaces_only_the_marked_part():
    text = f"before\n{results_table.BEGIN}\nold\n{results_table.END}\nafter\n"
    assert results_table.replace_table(text, "new") == "before\nnew\nafter\n"
    with pytest.raises(results_table.TableError):
        results_table.replace_table("no markers\n", "new")


@pytest.mark.parametrize("text, unit", [
    ("38.011 uV rms (at most 244) at ss_hot; 5 values from 25.244 to 38.011", "uV rms"),
    ("150.1028 pV s (at most 100) at ss_hot; 5 values from 37.545 to 150.1", "pV s"),
    ("0 (at most 0) at tt", None),
])
def test_units_of_one_or_two_words_are_read(text, unit):
    parsed = results_table.parse_item(text)
    assert parsed["unit"] == unit
    assert parsed["where"] == ("tt" if unit is None else "ss_hot")


def with_notes(tmp_path, notes):
    run = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["notes"] = notes
    (run / "report.json").write_text(json.dumps(report))
    return run


def test_stretch_rows_come_from_the_notes_as_goals(tmp_path):
    run = with_notes(tmp_path, [
        "mismatch was not simulated",
        "stretch row settling, missed on the schematic: 2.5 us (at most 2) at ss_hot; 5 values from 0.43 to 2.5, 1 outside",
        "stretch row decoder_delay, measured on the schematic: 7.136 ns (no limit) at ss_cold; 5 values from 3.537 to 7.136",
    ])
    found = lines(run)
    assert found[-2] == "| settling (goal) | at most 2 us | 2.5 us | ss_hot | 0.435 us | transistors, extracted core | goal missed |"
    assert found[-1] == "| decoder_delay (own) | reported | 3.537 to 7.136 ns |  | 4.92 ns | shifters and decoder, schematic | reported |"


def test_garbled_stretch_note_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        lines(with_notes(tmp_path, ["stretch row settling, missed somewhere"]))
