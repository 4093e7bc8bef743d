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
    parameters, offset = flow.extract_model(bench, result.codes, result.offset_code)
    trimmed = flow.model_levels(bench, parameters, result.codes, result.offset_code, "model_trimmed")
    untrimmed = flow.model_levels(bench, parameters, [trim.NOMINAL] * len(result.codes), trim.OFFSET_NOMINAL,
                                  "model_untrimmed")

    print(f"inl_trimmed_lsb = {np.max(np.abs(metrics.inl(trimmed))):.4f}")
    print(f"dnl_trimmed_lsb = {np.max(np.abs(metrics.dnl(trimmed))):.4f}")
    print(f"inl_untrimmed_lsb = {np.max(np.abs(metrics.inl(untrimmed))):.4f}")
    print(f"dnl_untrimmed_lsb = {np.max(np.abs(metrics.dnl(untrimmed))):.4f}")
    print(f"predicted_inl_lsb = {result.predicted_inl:.4f}")
    print(f"vos_untrimmed_mv = {trim.offset(measurement) * 1e3:.4f}")
    print(f"vos_untrimmed_abs_mv = {abs(trim.offset(measurement)) * 1e3:.4f}")
    print(f"vos_trim_residual_mv = {result.offset_residual * 1e3:.4f}")
    print(f"vos_trimmed_mv = {offset * 1e3:.4f}")
    print(f"vos_trimmed_abs_mv = {abs(offset) * 1e3:.4f}")
    print(f"vos_model_mv = {parameters['vos'] * 1e3:.4f}")
    print(f"offset_step_mv = {parameters['offset_step'] * 1e3:.4f}")
    print(f"vcm_less_vret_mv = {(measurement.vcm - measurement.vret) * 1e3:.4f}")
    print(f"opamp_gain_db = {20 * np.log10(parameters['gain']):.2f}")
    print(f"trim_temperature_c = {measurement.temperature:g}")
    print(f"trim_supply_v = {measurement.supply:g}")
    print(f"trim_dvdd_v = {measurement.digital_supply:g}")
    for leg, code in enumerate(result.codes, start=1):
        print(f"trim_code_{leg} = {code}")
    print(f"offset_code = {result.offset_code}")
    print(f"trim_at_range_end = {len(result.at_range_end)}")


if __name__ == "__main__":
    main()
