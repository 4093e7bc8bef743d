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
    assert lines(CASES / "results_run")[2] == "| decoder_delay (own) | no limit | 3.537 to 7.136 ns |  | 4.92 ns | shifters and decoder, schematic | pass |"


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
