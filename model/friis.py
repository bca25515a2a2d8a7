import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from lna_model import SPOT, ParameterError, available_gain, friis, load_parameters, output_impedance, responses  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Receiver noise budget of the amplifier and a mixer at 915 MHz.")
    parser.add_argument("parameters", help="parameters.json of a model testbench run")
    parser.add_argument("--mixer-nf", type=float, required=True, help="mixer noise figure in dB")
    parser.add_argument("--mixer-gain", type=float, required=True, help="mixer available gain in dB")
    args = parser.parse_args(argv)
    try:
        parameters, temp_k = load_parameters(args.parameters)
    except ParameterError as error:
        print(f"friis: error: {error}", file=sys.stderr)
        return 1

    # the mixer's capacitance tunes the tank, and its input resistance counts in its own figure
    amplifier_nf = 10 * math.log10(responses(parameters, temp_k, SPOT, load="capacitance")["factor"])
    amplifier_gain = 10 * math.log10(available_gain(parameters, temp_k, SPOT))
    z_out = output_impedance(parameters, SPOT)
    total = friis([(amplifier_nf, amplifier_gain), (args.mixer_nf, args.mixer_gain)])

    print(f"{'stage':<12}{'NF (dB)':>10}{'Ga (dB)':>10}")
    print(f"{'amplifier':<12}{amplifier_nf:>10.2f}{amplifier_gain:>10.2f}")
    print(f"{'mixer':<12}{args.mixer_nf:>10.2f}{args.mixer_gain:>10.2f}")
    print(f"{'receiver':<12}{total:>10.2f}{amplifier_gain + args.mixer_gain:>10.2f}")
    print(f"the mixer's figure is taken from a source of {z_out.real:.0f} {z_out.imag:+.0f}j ohm, "
          "the amplifier's output impedance at 915 MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
