import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))

from extract import application, group_powers, port_parameters, printed_figure, transistor_noise  # noqa: E402
from lna_model import ParameterError, load_parameters, responses, spot, write_touchstone  # noqa: E402

SOURCE_RESISTANCES = (25, 100)
NOISE_RULES = [("m1", "nfet_01v8", {"gate", "src"}), ("m2", "nfet_01v8", {"x", "tank"})]

# ngspice reads these before the netlist, as in the sign-off tool's own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def deck(template, folder, header, netlist, replace=()):
    text = (ROOT / template).read_text()
    for old, new in replace:
        if old not in text:
            raise BenchError(f"{template} has no line {old!r}")
        text = text.replace(old, new)
    text = text.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
    path = folder / Path(template).name
    path.write_text(text)
    return path


def vg_net(netlist):
    """m1's bias net inside the core: xbias.vg in the schematic, xbias_vg once extracted and flattened."""
    try:
        lines = Path(netlist).read_text().lower().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error.strerror}") from None
    inside = False
    for line in lines:
        fields = line.split()
        if fields[:2] == [".subckt", "lna_core"]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            return "xbias_vg"
        elif inside and fields and fields[0] == "xbias" and fields[-1] == "lna_bias":
            return "xbias.vg"
    raise BenchError(f"{netlist} has no subcircuit lna_core")


def ngspice(path, folder):
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.M | re.I):
        raise BenchError(f"ngspice failed on {path.name}, see {log}")
    return text


def write_curves(parameters, temp_k, path):
    lines = []
    for freq in np.linspace(700e6, 1100e6, 81):
        result = responses(parameters, temp_k, freq)
        lines.append(f"{freq:.6e} {10 * np.log10(result['factor']):.6f} "
                     f"{20 * np.log10(abs(result['gain'])):.6f} {20 * np.log10(abs(result['s11'])):.6f}")
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    temp_c = float(environment("SIGNOFF_TEMP"))
    corner = environment("SIGNOFF_CORNER")
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))

    # the decks name vg as extracted, and their own check stops a run on a wrong name
    vg = vg_net(netlist)

    # port runs of the core for the small-signal elements
    log = ngspice(deck("benches/model_ports.sp", folder, header, netlist,
                       replace=[("xcore.xbias_vg", f"xcore.{vg}")]), folder)
    entries = {**application(log), **port_parameters(folder)}
    entries["rfeed_ohm"] = (printed_figure(log, "rfeed_ohm", "model_ports.sp"),
                            "ports testbench, 1 A across rfeed at 10 Hz")

    # two source resistances for the transistors' noise
    noise_deck = deck("benches/model_noise.sp", folder, header, netlist)
    ngspice(noise_deck, folder)
    measured = []
    for ohm in SOURCE_RESISTANCES:
        powers = group_powers(folder / f"noise_source_{ohm}", [noise_deck, Path(netlist)],
                              "xdut.xcore=lna_core", NOISE_RULES)
        measured.append((float(ohm), powers))
    # an alter that did not take would leave both runs alike and the fit undetermined
    (_, first), (_, second) = measured
    if abs(first["m1"] / second["m1"] - 1) < 1e-3:
        raise BenchError("the noise runs from 25 and 100 ohm gave the same m1 noise, so rsource was not changed")

    values = {name: value for name, (value, _) in entries.items()}
    fit = transistor_noise(values, temp_c + 273.15, measured)
    run = "model noise testbench, .noise at 915 MHz from 25 and 100 ohm sources, m1 and m2 groups"
    for name in ("gamma1", "delta1", "gamma2"):
        entries[name] = (fit[name], run)

    parameter_file = folder / "parameters.json"
    parameter_file.write_text(json.dumps({
        "corner": corner, "temp_c": temp_c, "vdd": float(environment("SIGNOFF_VDD")),
        "parameters": {name: {"value": value, "run": run} for name, (value, run) in sorted(entries.items())},
    }, indent=1) + "\n")

    # the model, with its curves for the datasheet and its touchstone file for system simulators
    parameters, temp_k = load_parameters(parameter_file)
    model = spot(parameters, temp_k)
    write_curves(parameters, temp_k, folder / "model_curve.dat")
    write_touchstone(parameters, temp_k, folder / f"lna_{corner}.s2p")

    # the same netlist's .noise, measured as the noise testbench measures it
    common = deck("benches/noise_common.sp", folder, header, netlist, replace=[
        (".include circuits/lna_core.sp\n", ".include $SIGNOFF_NETLIST\n"),
        (".include benches/board.sp\n", ".include $SIGNOFF_HEADER\n.include benches/board.sp\n"),
        ("xdut.xcore.xbias_vg", f"xdut.xcore.{vg}")])
    noise_run = deck("benches/noise.sp", folder, header, netlist, replace=[
        (".include benches/noise_common.sp\n", f".include {common}\n")])
    ngspice(noise_run, folder)
    post = subprocess.run(["sh", "measure/noise_post.sh", str(folder), noise_run.name], cwd=ROOT,
                          capture_output=True, text=True)
    (folder / "noise_post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise BenchError(f"measure/noise_post.sh failed: {post.stderr.strip()}")
    nf_sim = printed_figure(post.stdout, "nf_915_db", "measure/noise_post.sh")

    figures = {
        "nf_model_db": model["nf_db"],
        "nf_sim_db": nf_sim,
        "nf_error_db": abs(model["nf_db"] - nf_sim),
        "ctot_ff": parameters["ctot_f"] * 1e15,
        "gain_model_db": model["gain_db"],
        "s11_model_db": model["s11_band_db"],
        "gamma1": parameters["gamma1"],
        "delta1": parameters["delta1"],
        "gamma2": parameters["gamma2"],
        "gm_ms": parameters["gm_s"] * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ParameterError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        sys.exit(1)
