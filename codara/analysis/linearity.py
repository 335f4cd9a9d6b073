"""Linearity bench"""

import argparse
import json
import os
import sys
from pathlib import Path

from codara.analysis import loop, sar, spectrum, weights
from codara.blocks.circuit import load_sizing
from codara.spice import SimulationError, run

# trial word whose level gives the DAC's own offset
OFFSET_WORD = sar.MSB_TRIAL


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise weights.BenchError(f"{name} is not set; run the bench through signoff or give the option")
    return value


def measure(header, netlist, folder, vref, vdd, log=print):
    """Weights of the DAC and the comparator's noise, from one ngspice run on the core."""
    bridge = 0.0
    if not weights.core_has_wiring(Path(netlist).read_text()):
        # a schematic has no wiring, so the bridge nodes get the C_p that the bridge was sized for
        bridge = float(load_sizing()["cdac"]["c_p_fF"])
        log(f"linearity: {netlist} holds no wiring capacitance, {bridge:.2f} fF added on each bridge node")
    values = run(weights.deck(header, netlist, vdd, bridge_fF=bridge), folder)
    noise_mv = weights.noise_mv(values)
    log(f"linearity: preamp gain {values['preamp_gain']:.4f} from the top plates, noise {noise_mv:.4f} mV rms at them")
    return weights.weights(values, vref), noise_mv, values["preamp_gain"], bridge


def evaluate(measured, vcm, vdd, noise_mv, seed, folder, log=print):
    """Every printed figure from measured weights."""
    levels = sar.transitions(measured, vcm)
    dnl, inl = sar.linearity(levels)
    offset = measured.levels([OFFSET_WORD], vcm)[0] / measured.lsb - 0.5
    record = spectrum.sine(measured.vref)
    log(f"linearity: converting {len(record)} samples in ngspice with {noise_mv:.4f} mV rms at the comparator, seed {seed}")
    codes = loop.run(measured, vcm, vdd, Path(folder) / "loop", inputs=record, noise=noise_mv * 1e-3, seed=seed)
    (Path(folder) / "codes.json").write_text(json.dumps([int(code) for code in codes]) + "\n")
    found = spectrum.analyse(codes)
    # the rows hold magnitudes, and the signed worst values go beside them
    return {
        "dnl_lsb": abs(sar.worst(dnl)),
        "inl_lsb": abs(sar.worst(inl)),
        "dnl_signed_lsb": sar.worst(dnl),
        "inl_signed_lsb": sar.worst(inl),
        "sndr_db": found.sndr_db,
        "sfdr_db": found.sfdr_db,
        "enob_bits": found.enob_bits,
        "noise_mv": noise_mv,
        "bridge_error_pct": 100 * measured.bridge_error(),
        "offset_lsb": offset,
        "input_gain": measured.input_gain,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m codara.analysis.linearity")
    parser.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="adc_core netlist, extracted or schematic (default $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        header = arguments.header or environment("SIGNOFF_HEADER")
        netlist = arguments.netlist or environment("SIGNOFF_NETLIST")
        folder = Path(arguments.folder or environment("SIGNOFF_DIR"))
        vref, vcm, vdd = (float(environment(name)) for name in ("SIGNOFF_VREF", "SIGNOFF_VCM", "SIGNOFF_VDD"))
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        for path in (header, netlist):
            if not Path(path).is_file():
                raise weights.BenchError(f"{path} is missing")
        folder.mkdir(parents=True, exist_ok=True)

        measured, noise_mv, gain, bridge = measure(header, netlist, folder, vref, vdd)
        measured.save(folder / "weights.json")
        figures = evaluate(measured, vcm, vdd, noise_mv, seed, folder)
    except (weights.BenchError, sar.WeightError, spectrum.SpectrumError, SimulationError, loop.LoopError,
            ValueError, RuntimeError) as error:
        print(f"linearity: error: {error}", file=sys.stderr)
        return 1
    figures["preamp_gain"] = gain
    figures["bench_c_p_ff"] = bridge
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
