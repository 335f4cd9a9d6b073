"""Linearity and spectrum plots"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from codara import ROOT  # noqa: E402
from codara.analysis import sar, spectrum  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "adc_core" / "spec" / "linearity"
FIGURES = ROOT / "doc" / "figures"
CORNERS = ("tt", "ss_hot", "ff_cold")


def load(folder):
    folder = Path(folder)
    weights = sar.Weights.load(folder / "weights.json")
    codes_path = folder / "codes.json"
    if not codes_path.is_file():
        raise FileNotFoundError(f"{codes_path} is missing; run signoff first")
    return weights, json.loads(codes_path.read_text())


def linearity_plot(runs, output, title):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    for corner, (weights, _) in runs.items():
        dnl, inl = sar.linearity(sar.transitions(weights, weights.vref / 2))
        top.plot(np.arange(1, sar.CODES - 1), dnl, linewidth=0.8, label=corner)
        bottom.plot(np.arange(1, sar.CODES), inl, linewidth=0.8, label=corner)
    for axis, name in ((top, "DNL (LSB)"), (bottom, "INL (LSB)")):
        axis.set_ylabel(name)
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="upper right", fontsize=8)
    bottom.set_xlabel("code")
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def spectrum_plot(codes, output, title):
    found = spectrum.analyse(codes)
    powers = spectrum.bin_powers(np.asarray(codes, dtype=float))
    relative = 10 * np.log10(np.maximum(powers / powers[spectrum.CYCLES], 1e-12))
    figure, axis = plt.subplots(figsize=(8, 3.5))
    bins = np.arange(1, len(powers))
    axis.stem(bins, relative[1:], basefmt=" ", bottom=-120)
    axis.set_ylim(-100, 5)
    axis.set_xlabel("bin (64-point record, signal in bin 3)")
    axis.set_ylabel("power (dBc)")
    axis.set_title(f"{title}: SNDR {found.sndr_db:.2f} dB, SFDR {found.sfdr_db:.2f} dB, "
                   f"ENOB {found.enob_bits:.2f} bits", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m codara.analysis.plots")
    parser.add_argument("--runs", default=str(RUNS), help="folder holding one linearity run folder per corner")
    parser.add_argument("--label", required=True, help="the run that made the data, named in the titles")
    parser.add_argument("--output", default=str(FIGURES))
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    runs = {corner: load(Path(arguments.runs) / corner) for corner in CORNERS}
    linearity_plot(runs, output / "linearity_dnl_inl.png", f"extracted adc_core, {arguments.label}")
    spectrum_plot(runs["tt"][1], output / "linearity_fft.png", f"extracted adc_core at tt, {arguments.label}")
    print(f"plots: wrote {output / 'linearity_dnl_inl.png'} and {output / 'linearity_fft.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
