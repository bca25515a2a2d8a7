#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
ZERO_CELSIUS = 273.15


class MeasureError(Exception):
    pass


def read_spectra(path):
    """Read the input and output noise spectra of one .noise run.

    The deck writes the file from the spectral density plot, with the
    default wrdata options:

        noise v(out) vsig lin 5 902e6 928e6
        setplot noise1
        wrdata FILE inoise_spectrum onoise_spectrum

    Every line holds four numbers: frequency, inoise (V/sqrt(Hz), referred
    to the source vsig), frequency, onoise (V/sqrt(Hz) at the output).
    The setplot line is needed because ngspice leaves the integrated noise
    plot (noise2) current after a sweep of more than one point. Returns
    (freq, inoise, onoise) as arrays in ascending frequency.
    """
    rows = []
    for number, line in enumerate(read_lines(path), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise MeasureError(f"{path}:{number}: expected 4 columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no noise data")

    data = np.array(rows)
    freq, inoise, freq_out, onoise = data.T
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    if not np.array_equal(freq, freq_out):
        raise MeasureError(f"{path}: inoise and onoise are on different frequencies")
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise MeasureError(f"{path}: noise density must be positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequencies must rise from line to line")
    return freq, inoise, onoise


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def noise_factor(inoise, temp_k, rs=50.0):
    source = 4 * BOLTZMANN * temp_k * rs
    return 1 + (inoise**2 - source) / (4 * BOLTZMANN * T0 * rs)


def noise_figure(freq, inoise, onoise, temp_k, band=(902e6, 928e6), at=915e6, rs=50.0):
    factor = noise_factor(inoise, temp_k, rs)

    # the source alone already gives F = 1, so less means the temperature is wrong
    if np.any(factor < 1 - 1e-6):
        raise MeasureError(
            f"input noise is below the thermal noise of {rs:g} ohm at {temp_k:g} K, "
            "check the simulation temperature"
        )
    nf_db = 10 * np.log10(factor)
    gain_db = 20 * np.log10(onoise / inoise)

    low, high = band
    in_band = (freq >= low) & (freq <= high)
    if not np.any(in_band):
        raise MeasureError(f"no frequency point from {low:g} to {high:g} Hz")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz is outside the simulated {freq[0]:g} to {freq[-1]:g} Hz")

    return {
        "nf_max_db": float(np.max(nf_db[in_band])),
        "nf_915_db": float(np.interp(at, freq, nf_db)),
        "gain_915_db": float(np.interp(at, freq, gain_db)),
    }


def read_vectors(path):
    """Read the vectors of a one-point noise run as {name: value}.

    The deck runs the analysis with one point and one summary point, then
    prints the noise1 plot:

        set numdgt=12
        noise v(out) vsig lin 1 915e6 915e6 1
        print all > FILE

    so every line is "name = value". Besides frequency, inoise_spectrum and
    onoise_spectrum, ngspice 45 lists each noise generator's output density
    in V/sqrt(Hz) under two spellings: "onoise_<path>" with parts
    "onoise_<path>_thermal", "_1overf", "_id", "_rs" (resistors, diodes) and
    "onoise.<path>" with parts "onoise.<path>.id", ".rd", ".1overf" and so on
    (BSIM MOSFETs, for example onoise.m.xdut.xin.m1_01).
    """
    vectors = {}
    for number, line in enumerate(read_lines(path), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}:{number}: expected 'name = value', found {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}:{number}: bad noise density {text}")
        vectors[name] = value
    if "onoise_spectrum" not in vectors:
        raise MeasureError(f"{path}: no onoise_spectrum")
    return vectors


def generator_powers(vectors):
    densities = {}
    for name, value in vectors.items():
        match = re.fullmatch(r"onoise[._](.+)", name)
        if match and name != "onoise_spectrum":
            densities[match[1]] = value

    # parts are named <path>_<part> or <path>.<part>, so a device r1_2 next to r1
    # would pass for a part of r1, and the sum check below stops that case
    def is_part(path):
        return any(path[:end] in densities for end, char in enumerate(path) if char in "._")

    powers = {path: value**2 for path, value in densities.items() if not is_part(path)}

    total = vectors["onoise_spectrum"] ** 2
    if not math.isclose(sum(powers.values()), total, rel_tol=1e-3):
        raise MeasureError(
            f"generators add up to {sum(powers.values()):.6g} V^2/Hz but onoise_spectrum "
            f"squared is {total:.6g} V^2/Hz, so device totals and their parts were not told apart"
        )
    return powers


def contributor_shares(vectors, source, groups):
    """Share of each group in the noise power added to the source's own.

    groups is a list of (name, pattern). Every generator goes to the source
    if its device path matches source, else to the first group whose
    pattern matches, else to "other". Patterns are regular expressions
    searched in the path (r.xdut.xls.rloss, m.xdut.xin.m1_01).
    """
    powers = generator_powers(vectors)
    sums = {name: 0.0 for name, _ in groups}
    sums["other"] = 0.0

    source_paths = [path for path in powers if re.search(source, path)]
    if not source_paths:
        raise MeasureError(f"no noise generator matches the source pattern {source!r}")
    for path, power in powers.items():
        if path not in source_paths:
            name = next((name for name, pattern in groups if re.search(pattern, path)), "other")
            sums[name] += power

    added = vectors["onoise_spectrum"] ** 2 - sum(powers[path] for path in source_paths)
    if added <= 0:
        raise MeasureError("no noise added to the source's own")
    return {name: 100 * power / added for name, power in sums.items()}


def temperature_kelvin(option):
    if option is not None:
        text, origin = option, "--temp-c"
    elif "SIGNOFF_TEMP" in os.environ:
        text, origin = os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP"
    else:
        raise MeasureError("no simulation temperature, give --temp-c or set SIGNOFF_TEMP (Celsius)")
    try:
        celsius = float(text)
    except ValueError:
        raise MeasureError(f"{origin} is not a temperature in Celsius: {text!r}") from None
    if not math.isfinite(celsius) or celsius <= -ZERO_CELSIUS:
        raise MeasureError(f"{origin} is not a temperature in Celsius: {text!r}")
    return celsius + ZERO_CELSIUS


def group_rule(text):
    name, equals, pattern = text.partition("=")
    if not equals or not re.fullmatch(r"\w+", name) or name == "other":
        raise argparse.ArgumentTypeError(f"expected NAME=PATTERN with NAME not 'other', found {text!r}")
    compile_pattern(pattern)
    return name, pattern


def compile_pattern(text):
    try:
        re.compile(text)
    except re.error as error:
        raise argparse.ArgumentTypeError(f"bad regular expression {text!r}: {error}") from None
    return text


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Noise figure referred to 290 K and noise contributor shares from ngspice .noise output."
    )
    parser.add_argument("spectra", nargs="?", help="wrdata file of inoise_spectrum and onoise_spectrum")
    parser.add_argument("--temp-c", help="simulation temperature in Celsius (else SIGNOFF_TEMP)")
    parser.add_argument("--band", nargs=2, type=float, default=[902e6, 928e6], metavar=("F1", "F2"))
    parser.add_argument("--at", type=float, default=915e6, help="spot frequency in Hz")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    parser.add_argument("--shares", metavar="FILE", help="'print all' file of a one-point noise run")
    parser.add_argument("--source", type=compile_pattern, help="pattern of the source resistor's path")
    parser.add_argument("--group", type=group_rule, action="append", default=[], metavar="NAME=PATTERN")
    args = parser.parse_args(argv)

    if args.spectra is None and args.shares is None:
        parser.error("give a noise spectra file, --shares FILE or both")
    if args.shares is not None and args.source is None:
        parser.error("--shares needs --source")
    names = [name for name, _ in args.group]
    if len(set(names)) != len(names):
        parser.error("group names must differ")
    if args.band[0] > args.band[1]:
        parser.error("--band F1 must not exceed F2")
    return args


def main(argv=None):
    args = parse_arguments(argv)
    results = {}
    try:
        if args.spectra is not None:
            temp_k = temperature_kelvin(args.temp_c)
            freq, inoise, onoise = read_spectra(args.spectra)
            results.update(noise_figure(freq, inoise, onoise, temp_k, args.band, args.at, args.rs))
        if args.shares is not None:
            shares = contributor_shares(read_vectors(args.shares), args.source, args.group)
            results.update({f"share_{name}_pct": value for name, value in shares.items()})
    except MeasureError as error:
        print(f"noise_figure: error: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
