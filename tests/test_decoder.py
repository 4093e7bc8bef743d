import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dac import spice
from dac.metrics import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
VDD = 3.0
DVDD = 1.62
STEP = 200e-9
EDGE = 5e-9


def load_post():
    spec = importlib.util.spec_from_file_location("decoder_post", ROOT / "benches/decoder.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


decoder = load_post()


def record(codes, lags, lead=1e-9, ramp=2e-9, idle=1e-9):
    """A decoder run with ideal ramps: code pins at dvdd levels, and every pair that changes over
    rises `lead` and falls `lags[step]` after the pins' 50 % point."""
    time = np.arange(0.0, len(codes) * STEP, 0.05e-9)
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(dvdd)": np.full_like(time, DVDD),
               "i(vsupply)": np.full_like(time, -idle)}
    for bit in range(10):
        points = [(0.0, (codes[0] >> bit) & 1)]
        for index, code in enumerate(codes[1:], 1):
            if (code >> bit) & 1 != points[-1][1]:
                points += [(index * STEP, points[-1][1]), (index * STEP + EDGE, (code >> bit) & 1)]
        columns[f"v(code{bit})"] = DVDD * np.interp(time, *zip(*points))
    moments = [index * STEP + EDGE / 2 for index in range(1, len(codes))]
    for pair in decoder.PAIRS:
        on = [int(pair in decoder.steered(code)) for code in codes]
        for side, levels in (("sum", on), ("ret", [1 - level for level in on])):
            breaks = [(0.0, levels[0] * VDD)]
            for moment, lag, old, new in zip(moments, lags, levels, levels[1:]):
                if new != old:
                    start = moment + (lead if new else lag)
                    breaks += [(start, old * VDD), (start + ramp, new * VDD)]
            columns[f"v({side}_{pair})"] = np.interp(time, *zip(*breaks))
    return columns


def write(folder, columns):
    names = list(columns)
    np.savetxt(folder / "decoder.txt", np.column_stack([columns[name] for name in names]),
               header=" ".join(names), comments="")


def run_post(folder, capsys):
    decoder.main(folder)
    return spice.values(capsys.readouterr().out)


def test_make_before_break_pair_crosses_at_known_level():
    time = np.linspace(0, 10e-9, 1001)
    rising = VDD * np.clip((time - 1e-9) / 2e-9, 0, 1)
    falling = VDD * (1 - np.clip((time - 2e-9) / 2e-9, 0, 1))
    # rising signal leads by 1 ns of a 2 ns ramp: 3/4 of vdd
    assert decoder.crossing_levels(rising, falling) == pytest.approx([2.25], abs=1e-6)
    assert decoder.crossing_levels(falling, rising) == pytest.approx([2.25], abs=1e-6)
    late = VDD * np.clip((time - 2e-9) / 2e-9, 0, 1)
    early = VDD * (1 - np.clip((time - 1e-9) / 2e-9, 0, 1))
    assert decoder.crossing_levels(late, early) == pytest.approx([0.75], abs=1e-6)


def test_post_gives_known_crossing_delay_and_idle_current(tmp_path, capsys):
    write(tmp_path, record([0, 511, 512, 511, 0], [2e-9] * 4))
    found = run_post(tmp_path, capsys)
    assert found["crossing_min_v"] == pytest.approx(2.25, abs=1e-3)
    # the falling signal ends 0.3 V above ground at 2 ns + 0.9 of its ramp
    assert found["delay_max_ns"] == pytest.approx(3.8, abs=1e-3)
    assert found["idle_current_ua"] == pytest.approx(1e-3, rel=1e-6)


@pytest.mark.parametrize("lags", [[2e-9, 2.5e-9, 2e-9], [2.5e-9, 2e-9, 2.5e-9]])
def test_worst_step_is_found_in_either_order(tmp_path, capsys, lags):
    write(tmp_path, record([0, 511, 512, 0], lags))
    found = run_post(tmp_path, capsys)
    assert found["crossing_min_v"] == pytest.approx(2.25, abs=1e-3)
    assert found["delay_max_ns"] == pytest.approx(4.3, abs=1e-3)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        decoder.measure(decoder.read_record(tmp_path / "decoder.txt"))

    columns = record([0, 512, 0], [2e-9] * 2)
    write(tmp_path, {name: value for name, value in columns.items() if name != "v(ret_b3)"})
    with pytest.raises(MeasurementError):
        decoder.read_record(tmp_path / "decoder.txt")

    write(tmp_path, columns)
    text = (tmp_path / "decoder.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "decoder.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError):
        decoder.read_record(tmp_path / "decoder.txt")


def test_pair_left_unsteered_or_no_idle_current_fails(tmp_path):
    stuck = record([0, 512, 0], [2e-9] * 2)
    stuck["v(sum_t4)"] = np.zeros_like(stuck["time"])
    with pytest.raises(MeasurementError):
        decoder.measure(stuck)
    with pytest.raises(MeasurementError):
        decoder.measure(record([0, 512, 0], [2e-9] * 2, idle=0.0))
