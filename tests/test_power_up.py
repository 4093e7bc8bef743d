import numpy as np
import pytest

from dac import spice
from dac.metrics import MeasurementError
from bench_scripts import clean_run_log, load

power_up = load("benches/power_up.py")
LSB = 1 / 1024
START = power_up.POWER_ABSENT


def record(bumps=((3e-6, 1.74),), low=(5e-6, 0.77), tau=0.2e-6):
    """out at 0.70 V until the ramp, then straight lines through each (time after the ramp, level) bump and
    the low, then a first-order return to 1.4 V; vret feeds 45.8 uA and vref takes 45.0 uA while vdd is absent."""
    time = np.arange(0, power_up.POWER_END + 0.5e-9, 1e-9)
    corners = [(0.0, 0.70), (START, 0.70)] + [(START + when, level) for when, level in bumps] + [(START + low[0], low[1])]
    out = np.interp(time, *zip(*corners))
    late = time > START + low[0]
    out[late] = 1.4 + (low[1] - 1.4) * np.exp(-(time[late] - START - low[0]) / tau)
    absent = time < START
    return (time, out, np.where(absent, -45.8e-6, -1e-7), np.where(absent, 45.0e-6, 100e-6),
            np.where(absent, 0.0, -240e-6))


def test_figures_of_a_known_power_up():
    figures = power_up.measure(*record())
    assert figures["out_absent_v"] == pytest.approx(0.70)
    assert figures["vret_feeds_absent_ua"] == pytest.approx(45.8)
    assert figures["vref_feeds_absent_ua"] == pytest.approx(-45.0)
    assert figures["out_peak_v"] == pytest.approx(1.74, abs=1e-6)
    assert figures["out_peak_us"] == pytest.approx(3.0, abs=2e-3)
    assert figures["out_low_after_peak_v"] == pytest.approx(0.77, abs=1e-6)
    assert figures["out_low_after_peak_us"] == pytest.approx(5.0, abs=2e-3)
    assert figures["out_final_v"] == pytest.approx(1.4, abs=1e-9)
    assert figures["settle_us"] == pytest.approx(5.0 + 0.2 * np.log(0.63 / (0.5 * LSB)), abs=2e-3)


@pytest.mark.parametrize("bumps, low", [(((2e-6, 1.74), (3e-6, 0.6), (4e-6, 1.5)), 0.6),
                                        (((2e-6, 1.5), (3e-6, 0.6), (4e-6, 1.74)), 0.77)])
def test_higher_bump_is_the_peak_in_either_order_and_only_a_later_dip_is_the_low(bumps, low):
    figures = power_up.measure(*record(bumps=bumps))
    when = [when for when, level in bumps if level == 1.74][0]
    assert figures["out_peak_v"] == pytest.approx(1.74, abs=1e-6)
    assert figures["out_peak_us"] == pytest.approx(when * 1e6, abs=2e-3)
    assert figures["out_low_after_peak_v"] == pytest.approx(low, abs=1e-6)


def test_record_is_read_from_its_file(tmp_path, capsys):
    clean_run_log(tmp_path)
    np.savetxt(tmp_path / "power_up.txt", np.column_stack(record()))
    power_up.main(tmp_path)
    assert spice.values(capsys.readouterr().out)["vret_feeds_absent_ua"] == pytest.approx(45.8)


def test_missing_record_fails(tmp_path):
    clean_run_log(tmp_path)
    with pytest.raises(MeasurementError):
        power_up.main(tmp_path)


def test_record_cut_short_fails(tmp_path):
    clean_run_log(tmp_path)
    columns = np.column_stack(record())
    np.savetxt(tmp_path / "power_up.txt", columns[columns[:, 0] < 20e-6])
    with pytest.raises(MeasurementError):
        power_up.main(tmp_path)


def test_record_with_a_missing_column_or_a_value_that_is_not_a_number_fails(tmp_path):
    clean_run_log(tmp_path)
    columns = np.column_stack(record())
    np.savetxt(tmp_path / "power_up.txt", columns[:, :4])
    with pytest.raises(MeasurementError):
        power_up.main(tmp_path)
    columns[100, 1] = np.nan
    np.savetxt(tmp_path / "power_up.txt", columns)
    with pytest.raises(MeasurementError):
        power_up.main(tmp_path)
