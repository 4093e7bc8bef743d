"""INL of the model against the transistors over all codes at one sample, each with the sample's own trim code."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dac import flow, metrics, trim  # noqa: E402


def main():
    bench = flow.Bench()
    result = trim.search(flow.measure_for_trim(bench))
    parameters, _ = flow.extract_model(bench, result.codes, result.offset_code)
    model = metrics.inl(flow.model_levels(bench, parameters, result.codes, result.offset_code, "model_trimmed"))
    transistors = metrics.inl(flow.transistor_levels(bench, result.codes, result.offset_code, "transistors_trimmed"))
    error, code = metrics.worst(model - transistors)
    print(f"inl_error_lsb = {abs(error):.4f}")
    print(f"inl_error_code = {code}")
    print(f"inl_model_lsb = {np.max(np.abs(model)):.4f}")
    print(f"inl_transistors_lsb = {np.max(np.abs(transistors)):.4f}")


if __name__ == "__main__":
    main()
