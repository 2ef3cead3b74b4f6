"""Datasheet curves from a sign-off run's bench folders."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import numpy  # noqa: E402

import model_bench  # noqa: E402
import model_figures  # noqa: E402
from datasheet import DatasheetError, calibration_passes, model_log_codes  # noqa: E402

CALIBRATION_CASES = {
    "bridge 15% large, offset +40 mV": "typical_bridge_skew_0.15_offset_mv_40",
    "bridge 15% small, offset -40 mV": "typical_bridge_skew_-0.15_offset_mv_-40",
    "mismatch sample 1": "typical_sample_1",
}


def plot_calibration(run, out):
    figure, (residues, codes) = plt.subplots(1, 2, figsize=(8, 4))
    for offset, (label, folder) in enumerate(CALIBRATION_CASES.items()):
        log = run / "adc" / "spec" / "calibration" / folder / "post.log"
        if not log.exists():
            raise DatasheetError(f"no calibration log {log}")
        passes = calibration_passes(log.read_text())
        positions = [index + 0.25 * (offset - 1) for index in range(2)]
        residues.bar([p - 0.06 for p in positions], [item[1] for item in passes], 0.12, label=f"rA, {label}")
        residues.bar([p + 0.06 for p in positions], [item[2] for item in passes], 0.12, label=f"rB, {label}",
                     alpha=0.5)
        codes.plot([0, 1, 2], [passes[0][0], passes[0][3], passes[1][3]], marker="o", label=label)
    residues.set_xticks([0, 1], ["pass 1", "pass 2"])
    residues.set_ylabel("residue (LSB)")
    residues.axhline(0, color="black", linewidth=0.5)
    residues.legend(fontsize=5, loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=2)
    codes.set_xticks([0, 1, 2], ["start", "after pass 1", "after pass 2"])
    codes.set_ylabel("trim code")
    codes.set_ylim(-0.5, 15.5)
    codes.legend(fontsize=5, loc="upper center", bbox_to_anchor=(0.5, -0.12))
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def model_folder(run):
    folder = run / "adc" / "spec" / "model" / "typical"
    if not folder.exists():
        raise DatasheetError(f"no model bench folder {folder}")
    return folder


def input_levels(path):
    """The levels of a model input file, one sampling instant a line with its slope beside it."""
    return [float(line.split()[0]) for line in path.read_text().splitlines() if line.strip()]


def model_records(run):
    """The noisy model run's codes, split into the DC inputs, the two sines and the ramp."""
    noisy = model_folder(run) / "model" / "noisy"
    _, codes = model_figures.read_model_codes(noisy / "codes.txt", len(input_levels(noisy / "inputs.txt")))
    dc = model_bench.DC_INPUTS
    sine_end = dc + model_bench.SINE_SAMPLES
    fast_end = sine_end + model_bench.SINE_SAMPLES
    return codes[:dc], codes[dc:sine_end], codes[sine_end:fast_end], codes[fast_end:]


def plot_linearity(run, out):
    _, _, _, ramp = model_records(run)
    dnl, inl = model_figures.ramp_linearity(ramp)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    top.plot(range(1, 1023), dnl, linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(range(1, 1024), inl, linewidth=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_spectrum(run, out):
    _, sine, fast_sine, _ = model_records(run)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5.4), sharex=True)
    for axis, codes, cycles in ((axes[0], sine, model_bench.SINE_CYCLES),
                                (axes[1], fast_sine, model_bench.FAST_SINE_CYCLES)):
        values = numpy.asarray(codes, dtype=float)
        power = numpy.abs(numpy.fft.rfft(values - values.mean())) ** 2
        level = 10 * numpy.log10(numpy.maximum(power, 1e-30) / power.max())
        frequency = numpy.arange(len(power)) / len(values)
        sndr = model_figures.sndr_db(codes, cycles)
        axis.plot(frequency[1:], level[1:], linewidth=0.6)
        axis.set_ylabel("dB below the signal")
        axis.set_ylim(-140, 5)
        axis.set_title(f"{len(values)} samples, {cycles} cycles "
                       f"({cycles * model_figures.CONVERSION_RATE / len(values) / 1e3:.2f} kHz), SNDR {sndr:.1f} dB",
                       fontsize=9)
        axis.grid(alpha=0.3)
    axes[1].set_xlabel("frequency (fraction of the sample rate)")
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_agreement(run, out):
    folder = model_folder(run)
    transistor, model = model_log_codes((folder / "command.log").read_text())
    inputs = input_levels(folder / "model" / "quiet" / "inputs.txt")[:len(model)]
    figure, (codes, difference) = plt.subplots(1, 2, figsize=(8, 3.2))
    codes.plot(inputs, transistor, "o", label="transistors")
    codes.plot(inputs, model, "x", label="model")
    codes.set_xlabel("differential input (V)")
    codes.set_ylabel("code")
    codes.legend(fontsize=7)
    codes.grid(alpha=0.3)
    difference.plot(range(len(model)), [m - t for m, t in zip(model, transistor)], "o")
    for limit in (-1, 1):
        difference.axhline(limit, color="red", linestyle="--", linewidth=0.8)
    difference.set_xticks(range(len(model)), [f"{value * 1e3:+.0f} mV" for value in inputs])
    difference.set_ylabel("model less transistors (codes)")
    difference.set_ylim(-2, 2)
    difference.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", type=Path, help="the sign-off folder of the run, holding adc/ and cdac/")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)

    print("plots: calibration passes")
    plot_calibration(arguments.run_folder, arguments.out / "calibration_passes.png")
    print("plots: model DNL and INL")
    plot_linearity(arguments.run_folder, arguments.out / "model_linearity.png")
    print("plots: model spectrum")
    plot_spectrum(arguments.run_folder, arguments.out / "model_spectrum.png")
    print("plots: transistors against the model")
    plot_agreement(arguments.run_folder, arguments.out / "model_agreement.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as error:
        print(f"plots: FAILED, {error}")
        sys.exit(1)
