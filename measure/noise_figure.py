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
        raise MeasureError(f"{path}: the two vectors are on different frequencies")
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise MeasureError(f"{path}: values must be positive")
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


def read_netlist(paths):
    """Read the subcircuits of SPICE files as {name: (ports, elements)}.

    Each element is (instance, nodes, model). Kit devices and other models
    that the files do not define stay leaves. Include lines are not followed,
    so every file that defines a subcircuit of the core must be given.
    """
    subcircuits = {}
    for path in paths:
        current = None
        for number, line in joined_lines(path):
            fields = line.split()
            keyword = fields[0]
            if keyword == ".subckt":
                if len(fields) < 2 or current is not None:
                    raise MeasureError(f"{path}:{number}: bad .subckt line")
                ports = [field for field in fields[2:] if "=" not in field]
                current = (fields[1], ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise MeasureError(f"{path}:{number}: .ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and not keyword.startswith("."):
                current[2].append(element(fields, path, number))
        if current is not None:
            raise MeasureError(f"{path}: .subckt {current[0]} has no .ends")
    return subcircuits


def joined_lines(path):
    lines = []
    for number, line in enumerate(read_lines(path), start=1):
        line = re.split(r"[;$]", line, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


# terminals of the element letters that a core netlist holds, and whether a model follows
TERMINALS = {"r": (2, False), "c": (2, False), "l": (2, False), "v": (2, False), "i": (2, False),
             "d": (2, True), "q": (3, True), "m": (4, True)}


def element(fields, path, number):
    name = fields[0]
    if name[0] == "x":
        names = [field for field in fields[1:] if "=" not in field]
        if len(names) < 2:
            raise MeasureError(f"{path}:{number}: instance {name} has no nodes or no subcircuit")
        return name, names[:-1], names[-1]
    count, has_model = TERMINALS.get(name[0], (None, False))
    if count is None or len(fields) < count + 1 + has_model:
        raise MeasureError(f"{path}:{number}: cannot read element {name}")
    return name, fields[1:count + 1], fields[count + 1] if has_model else name[0]


def flatten(subcircuits, name, prefix="", nets=None, depth=0):
    """Leaf devices of a subcircuit as [(path, model, set of nets)].

    Nets of the top subcircuit keep their names, inner ones get the
    instance path as a prefix, so only the top's nets are stable between
    a hierarchical schematic and a flat extracted netlist.
    """
    if depth > 20:
        raise MeasureError(f"subcircuit {name} nests too deep")
    ports, elements = subcircuits[name]
    nets = nets or {}
    leaves = []
    for instance, nodes, model in elements:
        mapped = [nets.get(node, prefix + node) for node in nodes]
        path = prefix + instance
        if model in subcircuits:
            inner_ports = subcircuits[model][0]
            if len(inner_ports) != len(mapped):
                raise MeasureError(f"{path} gives {len(mapped)} nodes to {model}, which has {len(inner_ports)}")
            leaves += flatten(subcircuits, model, path + ".", dict(zip(inner_ports, mapped)), depth + 1)
        else:
            leaves.append((path, model, set(mapped)))
    return leaves


def core_devices(netlists, core):
    where, _, name = core.partition("=")
    subcircuits = read_netlist(netlists)
    if name not in subcircuits:
        raise MeasureError(f"no .subckt {name} in {', '.join(map(str, netlists))}")
    return where + ".", flatten(subcircuits, name)


def device_group(path, prefix, leaves, rules):
    """Group of a generator inside the core by the device it belongs to, else None."""
    body = path.partition(".")[2]
    if not body.startswith(prefix):
        return None
    inside = body[len(prefix):]
    owners = [leaf for leaf in leaves if inside == leaf[0] or inside.startswith(leaf[0] + ".")]
    if not owners:
        raise MeasureError(f"noise generator {path} lies in the core but belongs to no device of its netlist")
    _, model, nets = max(owners, key=lambda leaf: len(leaf[0]))
    return next((name for name, pattern, touched in rules
                 if re.search(pattern, model) and touched <= nets), None)


def contributor_shares(vectors, source, groups, core=None, rules=(), feed=None):
    """Share of each group in the noise power added to the source's own.

    groups is a list of (name, pattern). Every generator goes to the source
    if its device path matches source, else to the first group whose
    pattern matches, else to "other". Patterns are regular expressions
    searched in the path (r.xdut.xls.rloss, m.xdut.xin.m1_01).

    With core = (prefix, leaves), a generator inside the core first goes to
    the first device rule (name, model pattern, nets) whose model matches
    its device's and whose nets the device all touches. With feed = (name,
    density), the feed resistor's whole thermal noise at the output is
    known, and its body, which the kit leaves silent, is added to the group
    name as that noise less the heads already found there.
    """
    powers = generator_powers(vectors)
    names = [name for name, _ in groups] + [name for name, _, _ in rules]
    sums = dict.fromkeys(names + ["other"], 0.0)

    if core is not None:
        prefix, leaves = core
        for name, pattern, touched in rules:
            if not any(re.search(pattern, model) and touched <= nets for _, model, nets in leaves):
                raise MeasureError(f"device rule {name} matches no device of the core")

    source_paths = [path for path in powers if re.search(source, path)]
    if not source_paths:
        raise MeasureError(f"no noise generator matches the source pattern {source!r}")

    # a group that matches nothing would print a share of zero for noise that went elsewhere
    for name, pattern in groups:
        if not any(re.search(pattern, path) for path in powers if path not in source_paths):
            raise MeasureError(f"group {name} matches no noise generator")

    for path, power in powers.items():
        if path in source_paths:
            continue
        name = device_group(path, *core, rules) if core is not None else None
        if name is None:
            name = next((name for name, pattern in groups if re.search(pattern, path)), "other")
        sums[name] += power

    total = vectors["onoise_spectrum"] ** 2
    body = 0.0
    if feed is not None:
        name, whole = feed
        heads = sums.get(name, 0.0)
        if heads <= 0:
            raise MeasureError(f"the feed resistor's heads make no noise in group {name}")
        if heads >= whole:
            raise MeasureError(f"the feed's heads give {heads:.4g} V^2/Hz, more than its whole {whole:.4g} V^2/Hz")
        body = whole - heads
        sums[name] += body

    added = total + body - sum(powers[path] for path in source_paths)
    if added <= 0:
        raise MeasureError("no noise added to the source's own")
    shares = {name: 100 * power / added for name, power in sums.items()}
    return shares, body / whole if feed is not None else None


def read_feed(path, freq):
    """Transimpedance from the feed resistor's ends to the output, and its resistance.

    The deck injects 1 A across the resistor in an .ac run over the same
    points as the noise run, reads the resistance at 10 Hz, where the
    resistor is the gate's only return, and writes

        wrdata FILE feed_z feed_ohm

    with feed_z in ohm (magnitude) and feed_ohm a constant vector.
    """
    feed_freq, feed_z, feed_ohm = read_spectra(path)
    if not np.array_equal(feed_freq, freq):
        raise MeasureError(f"{path}: frequencies differ from the noise run's")
    if np.ptp(feed_ohm) > 1e-9 * feed_ohm[0]:
        raise MeasureError(f"{path}: the feed resistance must be one value")
    return feed_z, float(feed_ohm[0])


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


def device_rule(text):
    name, equals, rest = text.partition("=")
    pattern, colon, nets = rest.partition(":")
    if not equals or not colon or not re.fullmatch(r"\w+", name) or name == "other" or not nets:
        raise argparse.ArgumentTypeError(f"expected NAME=MODEL:NET[,NET...], found {text!r}")
    compile_pattern(pattern)
    return name, pattern, set(nets.lower().split(","))


def core_option(text):
    where, equals, name = text.partition("=")
    if not equals or not where or not name:
        raise argparse.ArgumentTypeError(f"expected PATH=SUBCKT, found {text!r}")
    return text.lower()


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
    parser.add_argument("--netlist", action="append", default=[], metavar="FILE",
                        help="SPICE file with the core's subcircuits, for --device")
    parser.add_argument("--core", type=core_option, metavar="PATH=SUBCKT",
                        help="instance path and subcircuit of the core, for example xdut.xcore=lna_core")
    parser.add_argument("--device", type=device_rule, action="append", default=[], metavar="NAME=MODEL:NETS",
                        help="group of the core's devices whose model matches and which touch every net")
    parser.add_argument("--feed", metavar="FILE", help="wrdata file of the feed resistor's feed_z and feed_ohm")
    parser.add_argument("--feed-group", help="device rule that holds the feed resistor")
    args = parser.parse_args(argv)

    if args.spectra is None and args.shares is None:
        parser.error("give a noise spectra file, --shares FILE or both")
    if args.shares is not None and args.source is None:
        parser.error("--shares needs --source")
    if args.device and (args.core is None or not args.netlist):
        parser.error("--device needs --core and --netlist")
    if (args.core is not None or args.netlist) and not args.device:
        parser.error("--core and --netlist need --device")
    if args.feed is not None and (args.spectra is None or args.shares is None or args.feed_group is None):
        parser.error("--feed needs the spectra file, --shares and --feed-group")
    if args.feed_group is not None and args.feed_group not in [name for name, _, _ in args.device]:
        parser.error("--feed-group must name a --device rule")
    # device rules of one name add up, and may feed a path group of that name as well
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
        core = core_devices(args.netlist, args.core) if args.core is not None else None
        if args.spectra is not None:
            temp_k = temperature_kelvin(args.temp_c)
            freq, inoise, onoise = read_spectra(args.spectra)

        feed = None
        if args.feed is not None:
            feed_z, feed_ohm = read_feed(args.feed, freq)
            whole = 4 * BOLTZMANN * temp_k / feed_ohm * feed_z**2
            feed = (args.feed_group, float(np.interp(args.at, freq, whole)))
            results["feed_ohm"] = feed_ohm

        if args.shares is not None:
            shares, body_part = contributor_shares(
                read_vectors(args.shares), args.source, args.group, core, args.device, feed)
            results.update({f"share_{name}_pct": value for name, value in shares.items()})

        # the body's noise, the same share of the whole at every frequency
        if feed is not None:
            total = np.sqrt(onoise**2 + body_part * whole)
            inoise, onoise = inoise * total / onoise, total

        if args.spectra is not None:
            results = {**noise_figure(freq, inoise, onoise, temp_k, args.band, args.at, args.rs), **results}
    except MeasureError as error:
        print(f"noise_figure: error: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
