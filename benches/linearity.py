"""Linearity on the network model after the trim search, for one corner and mismatch sample."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dac import flow, metrics, trim  # noqa: E402


def main():
    bench = flow.Bench()
    measurement = flow.measure_for_trim(bench)
    result = trim.search(measurement)
    parameters = flow.extract_model(bench, result.codes)
    trimmed = flow.model_levels(bench, parameters, result.codes, "model_trimmed")
    untrimmed = flow.model_levels(bench, parameters, [trim.NOMINAL] * len(result.codes), "model_untrimmed")

    print(f"inl_trimmed_lsb = {np.max(np.abs(metrics.inl(trimmed))):.4f}")
    print(f"dnl_trimmed_lsb = {np.max(np.abs(metrics.dnl(trimmed))):.4f}")
    print(f"inl_untrimmed_lsb = {np.max(np.abs(metrics.inl(untrimmed))):.4f}")
    print(f"dnl_untrimmed_lsb = {np.max(np.abs(metrics.dnl(untrimmed))):.4f}")
    print(f"predicted_inl_lsb = {result.predicted_inl:.4f}")
    print(f"vos_trim_mv = {trim.offset(measurement) * 1e3:.4f}")
    print(f"vos_model_mv = {parameters['vos'] * 1e3:.4f}")
    print(f"vos_model_abs_mv = {abs(parameters['vos']) * 1e3:.4f}")
    print(f"vcm_less_vret_mv = {(measurement.vcm - measurement.vret) * 1e3:.4f}")
    print(f"opamp_gain_db = {20 * np.log10(parameters['gain']):.2f}")
    print(f"trim_temperature_c = {measurement.temperature:g}")
    print(f"trim_supply_v = {measurement.supply:g}")
    print(f"trim_dvdd_v = {measurement.digital_supply:g}")
    for leg, code in enumerate(result.codes, start=1):
        print(f"trim_code_{leg} = {code}")
    print(f"trim_at_range_end = {len(result.at_range_end)}")


if __name__ == "__main__":
    main()
