"""Transfer curve and INL against code from the ramp run at tt."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dac.metrics import dnl, inl  # noqa: E402
from dac.waveform import read_columns  # noqa: E402


def main(folder, image, name):
    table = read_columns(Path(folder) / "ramp.txt", 2)
    codes, out = table[:, 0], table[:, -1]
    if len(out) != 1024:
        raise SystemExit(f"the ramp holds {len(out)} codes, not 1024")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(codes, out, linewidth=1)
    upper.set_ylabel("out (V)")
    upper.set_title(f"Whole DAC on transistors, extracted core, other blocks schematic\n"
                    f"tt, 10 pF, every trim at code 7, {name}", fontsize=9)
    upper.grid(True, alpha=0.3)

    lower.plot(codes, inl(out), linewidth=0.8, label="INL")
    lower.plot(codes[1:], dnl(out), linewidth=0.6, label="DNL")
    lower.set_xlabel("code")
    lower.set_ylabel("LSB")
    lower.legend(loc="upper right")
    lower.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(image, dpi=80)
    print(f"wrote {image}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_ramp.py RAMP_RUN_FOLDER IMAGE RUN_NAME")
    main(*sys.argv[1:4])
