import json
import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
ZERO_CELSIUS = 273.15
SPOT = 915e6
BAND = (902e6, 928e6)
Z0 = 50.0

# van der Ziel's long-channel correlation of induced gate noise and drain noise.
# no simulation separates it, and the kit's noise model has no induced gate noise,
# so delta fits near zero and this value barely matters
GATE_CORRELATION = 0.395j

PARAMETERS = {
    # application circuit, pad and spirals, as simulated
    "rs_ohm", "lg_h", "lg_q", "lg_par_f", "cpad_f", "ls_h", "ls_q", "ls_shunt_f", "ld_h", "ld_q", "ld_shunt_f",
    "mixer_f", "mixer_ohm", "q_hz",
    # input network and m1, from the core's port admittances
    "cin_f", "cpad_core_f", "cpad_out_f", "cgate_tank_f", "cgate_f", "ggate_s", "ctot_f", "cgd_f",
    "gm_s", "gm_delay_s", "gmb_s", "cmb_f", "go1_s", "cds1_f", "csrc_f", "rdamp_ohm", "cdamp_f",
    "rdamp2_ohm", "cdamp2_f",
    # x node and m2
    "cx_f", "gx_s", "gm2_s", "gds2_s", "cds2_f",
    # tank and output
    "ctank_f", "gtank_s", "cout_f", "cout_bottom_f", "rout_ohm", "gout_s",
    "rfeed_ohm",
    # transistor noise, from the .noise runs
    "gamma1", "delta1", "gamma2",
}


class ParameterError(Exception):
    pass


def load_parameters(path):
    """Parameters of one corner as ({name: value}, temperature in K)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(data, dict) or not isinstance(data.get("parameters"), dict):
        raise ParameterError(f"{path}: no 'parameters' table")
    if not isinstance(data.get("temp_c"), (int, float)):
        raise ParameterError(f"{path}: no temperature 'temp_c'")

    values = {}
    for name, entry in data["parameters"].items():
        if name not in PARAMETERS:
            raise ParameterError(f"{path}: unknown parameter {name}")
        if not isinstance(entry, dict) or "value" not in entry or "run" not in entry:
            raise ParameterError(f"{path}: parameter {name} needs a value and the run that gives it")
        value = entry["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{path}: parameter {name} is not a number: {value!r}")
        values[name] = float(value)
    missing = sorted(PARAMETERS - values.keys())
    if missing:
        raise ParameterError(f"{path}: missing parameters {', '.join(missing)}")
    return values, data["temp_c"] + ZERO_CELSIUS


class Nodal:
    """Admittance matrix of one frequency, with ground as node 0."""

    def __init__(self, names):
        self.index = {name: number for number, name in enumerate(names, start=1)}
        self.y = np.zeros((len(names), len(names)), dtype=complex)

    def node(self, name):
        return self.index[name] - 1 if name != "0" else None

    def admittance(self, a, b, value):
        i, j = self.node(a), self.node(b)
        if i is not None:
            self.y[i, i] += value
        if j is not None:
            self.y[j, j] += value
        if i is not None and j is not None:
            self.y[i, j] -= value
            self.y[j, i] -= value

    def transconductance(self, a, b, plus, minus, value):
        # value * (v(plus) - v(minus)) flows from a to b inside the element
        for row, sign in ((self.node(a), 1), (self.node(b), -1)):
            if row is None:
                continue
            for column, polarity in ((self.node(plus), 1), (self.node(minus), -1)):
                if column is not None:
                    self.y[row, column] += sign * polarity * value

    def injection(self, a, b):
        # unit current that a source drives from a to b through itself
        vector = np.zeros(len(self.index), dtype=complex)
        if self.node(a) is not None:
            vector[self.node(a)] -= 1
        if self.node(b) is not None:
            vector[self.node(b)] += 1
        return vector


NODES = ["rf_in", "lg_mid", "pad", "gate", "src", "damp", "damp2", "ls_mid", "x", "tank", "ld_mid", "outc", "out"]


def spiral_loss(p, inductance, q):
    return 2 * math.pi * p["q_hz"] * inductance / q


def amplifier(p, freq, source_admittance, load="mixer"):
    """Nodal matrix of the amplifier at one frequency and its noise sources.

    load is "mixer" (its capacitance and resistance at out), "capacitance"
    (the mixer's capacitance alone, which tunes the tank) or "open". Returns
    the matrix and a list of (group, [injection vectors], spectral density
    matrix in A^2/Hz at 1 K, to be scaled by 4 k T).
    """
    if load not in ("mixer", "capacitance", "open"):
        raise ValueError(f"unknown load {load!r}")
    w = 2 * math.pi * freq
    s = 1j * w
    net = Nodal(NODES)
    noise = []

    def resistor(a, b, ohm, group):
        net.admittance(a, b, 1 / ohm)
        noise.append((group, [net.injection(a, b)], np.array([[1 / ohm]])))

    # source and board inductor, its winding capacitance across the whole part
    net.admittance("rf_in", "0", source_admittance)
    noise.append(("source", [net.injection("0", "rf_in")], np.array([[source_admittance.real]])))
    net.admittance("rf_in", "lg_mid", 1 / (s * p["lg_h"]))
    resistor("lg_mid", "pad", spiral_loss(p, p["lg_h"], p["lg_q"]), "lg")
    net.admittance("rf_in", "pad", s * p["lg_par_f"])
    net.admittance("pad", "0", s * (p["cpad_f"] + p["cpad_core_f"]))

    # dc block, gate and feed resistor
    net.admittance("pad", "gate", s * p["cin_f"])
    net.admittance("gate", "0", p["ggate_s"] + s * p["cgate_f"])
    noise.append(("rfeed", [net.injection("gate", "0")], np.array([[1 / p["rfeed_ohm"]]])))
    net.admittance("gate", "src", s * p["ctot_f"])
    net.admittance("gate", "x", s * p["cgd_f"])

    # m1: gm lags by its delay, and the bulk at ground adds gmb with its transcapacitance
    gm = p["gm_s"] * np.exp(-s * p["gm_delay_s"])
    net.transconductance("x", "src", "gate", "src", gm)
    net.transconductance("x", "src", "0", "src", p["gmb_s"] - s * p["cmb_f"])
    net.admittance("x", "src", p["go1_s"] + s * p["cds1_f"])

    # drain noise 4kT gamma gm and induced gate noise 4kT delta w^2 ctot^2 / (5 gm)
    drain = p["gamma1"] * p["gm_s"]
    gate = p["delta1"] * (w * p["ctot_f"]) ** 2 / (5 * p["gm_s"])
    cross = GATE_CORRELATION * math.sqrt(gate * drain)
    noise.append(("m1", [net.injection("gate", "src"), net.injection("x", "src")],
                  np.array([[gate, cross], [np.conj(cross), drain]])))

    # source node: junctions and wiring, the damper's two sections, and ls with its shunt capacitance
    net.admittance("src", "0", s * p["csrc_f"])
    resistor("src", "damp", p["rdamp_ohm"], "damp")
    net.admittance("damp", "0", s * p["cdamp_f"])
    resistor("src", "damp2", p["rdamp2_ohm"], "damp")
    net.admittance("damp2", "0", s * p["cdamp2_f"])
    net.admittance("src", "0", s * p["ls_shunt_f"] / 2)
    net.admittance("src", "ls_mid", 1 / (s * p["ls_h"]))
    resistor("ls_mid", "0", spiral_loss(p, p["ls_h"], p["ls_q"]), "ls")

    # cascode: m2 carries gm2 (v(vcas) - v(x)) with vcas at ground, plus its output admittance
    net.admittance("x", "0", p["gx_s"] + s * p["cx_f"])
    net.transconductance("tank", "x", "0", "x", p["gm2_s"])
    net.transconductance("tank", "x", "tank", "0", p["gds2_s"] + s * p["cds2_f"])
    noise.append(("m2", [net.injection("tank", "x")], np.array([[p["gamma2"] * p["gm2_s"]]])))

    # tank: de-q resistor, tuning cap and ld
    net.admittance("tank", "0", s * p["ctank_f"])
    resistor("tank", "0", 1 / p["gtank_s"], "load")
    net.admittance("tank", "0", s * p["ld_shunt_f"] / 2)
    net.admittance("tank", "ld_mid", 1 / (s * p["ld_h"]))
    resistor("ld_mid", "0", spiral_loss(p, p["ld_h"], p["ld_q"]), "load")

    # output dc block with its bottom plate on outc, then the series resistor to out
    net.admittance("tank", "outc", s * p["cout_f"])
    net.admittance("outc", "0", s * p["cout_bottom_f"])
    resistor("outc", "out", p["rout_ohm"], "load")
    net.admittance("out", "0", p["gout_s"])

    # wiring from the output side back to the input
    net.admittance("gate", "tank", s * p["cgate_tank_f"])
    net.admittance("pad", "out", s * p["cpad_out_f"])

    if load != "open":
        net.admittance("out", "0", s * p["mixer_f"])
    if load == "mixer":
        resistor("out", "0", p["mixer_ohm"], "load")
    return net, noise


def responses(p, temp_k, freq, source_admittance=None, load="mixer"):
    """Gain rf_in to out, S11, noise factor and output noise of each group at one frequency."""
    source_admittance = 1 / p["rs_ohm"] if source_admittance is None else source_admittance
    net, noise = amplifier(p, freq, source_admittance, load)
    impedance = np.linalg.inv(net.y)
    rf_in, out = net.node("rf_in"), net.node("out")

    # a 1 V emf behind the source admittance drives source_admittance into rf_in
    v = impedance[:, rf_in] * source_admittance
    gain = v[out] / v[rf_in]
    zin = 1 / (1 / impedance[rf_in, rf_in] - source_admittance)
    s11 = (zin - Z0) / (zin + Z0)

    powers = {}
    for group, vectors, density in noise:
        transfer = np.array([impedance[out] @ vector for vector in vectors])
        # density holds E[i_k i_l*], so the power is t^T D t*
        power = 4 * BOLTZMANN * temp_k * (transfer @ density @ transfer.conj()).real
        powers[group] = powers.get(group, 0.0) + power
    source = powers.pop("source")
    factor = 1 + sum(powers.values()) / source * temp_k / T0
    return {"gain": gain, "s11": s11, "zin": zin, "factor": factor, "powers": powers, "source": source}


def noise_parameters(p, temp_k, freq, load="mixer"):
    """Fmin, Rn and Yopt at rf_in from four source admittances.

    F Gs = (Fmin - 2 Rn Gopt) Gs + Rn (Gs^2 + Bs^2) - 2 Rn Bopt Bs + Rn |Yopt|^2
    is linear in its four coefficients, and the model is exactly of that form.
    """
    admittances = [0.02, 0.01 + 0.01j, 0.04 - 0.02j, 0.005 - 0.01j]
    rows, right = [], []
    for ys in admittances:
        factor = responses(p, temp_k, freq, ys, load)["factor"]
        rows.append([ys.real, abs(ys) ** 2, ys.imag, 1.0])
        right.append(factor * ys.real)
    a, rn, b, d = np.linalg.solve(np.array(rows), np.array(right))
    b_opt = -b / (2 * rn)
    g_squared = d / rn - b_opt**2
    if rn <= 0 or g_squared < 0:
        raise ValueError(f"the noise factor at {freq:g} Hz does not fit noise parameters (rn {rn:.4g} ohm)")
    g_opt = math.sqrt(g_squared)
    f_min = a + 2 * rn * g_opt
    if f_min < 1 - 1e-9:
        raise ValueError(f"the noise parameters at {freq:g} Hz give fmin {f_min:.6f}, below 1")
    y_opt = g_opt + 1j * b_opt
    gamma_opt = (1 / Z0 - y_opt) / (1 / Z0 + y_opt)
    return {"fmin": f_min, "rn": rn, "yopt": y_opt, "gamma_opt": gamma_opt}


def output_impedance(p, freq):
    net, _ = amplifier(p, freq, 1 / p["rs_ohm"], load="capacitance")
    return np.linalg.inv(net.y)[net.node("out"), net.node("out")]


def available_gain(p, temp_k, freq):
    """Available power gain from the 50 ohm source to out, with the mixer's capacitance on the tank."""
    net, _ = amplifier(p, freq, 1 / p["rs_ohm"], load="capacitance")
    impedance = np.linalg.inv(net.y)
    rf_in, out = net.node("rf_in"), net.node("out")
    open_voltage = impedance[out, rf_in] / p["rs_ohm"]
    z_out = impedance[out, out]
    return (abs(open_voltage) ** 2 / (4 * z_out.real)) / (1 / (4 * p["rs_ohm"]))


def two_port(p, freq):
    """S-parameters from rf_in to out in 50 ohm, the mixer taken off as in the sparam testbench."""
    net, _ = amplifier(p, freq, 0.0, load="open")
    impedance = np.linalg.inv(net.y)
    ports = [net.node("rf_in"), net.node("out")]
    z = impedance[np.ix_(ports, ports)]
    unit = np.eye(2)
    return (z - Z0 * unit) @ np.linalg.inv(z + Z0 * unit)


def spot(p, temp_k, freq=SPOT):
    result = responses(p, temp_k, freq)
    band = np.linspace(*BAND, 27)
    s11_band = max(20 * math.log10(abs(responses(p, temp_k, f)["s11"])) for f in band)
    return {
        "nf_db": 10 * math.log10(result["factor"]),
        "gain_db": 20 * math.log10(abs(result["gain"])),
        "s11_db": 20 * math.log10(abs(result["s11"])),
        "s11_band_db": s11_band,
        "powers": result["powers"],
    }


def friis(stages):
    """Noise figure in dB of a cascade of (noise figure in dB, available gain in dB) stages."""
    if not stages:
        raise ValueError("friis needs at least one stage")
    factor, gain = 1.0, 1.0
    for nf_db, gain_db in stages:
        factor += (10 ** (nf_db / 10) - 1) / gain
        gain *= 10 ** (gain_db / 10)
    return 10 * math.log10(factor)


def write_touchstone(p, temp_k, path, start=500e6, stop=1500e6, points=201):
    import skrf

    freq = np.linspace(start, stop, points)
    frequency = skrf.Frequency.from_f(freq, unit="hz")
    network = skrf.Network(frequency=frequency, s=np.array([two_port(p, f) for f in freq]), z0=Z0,
                           name=Path(path).stem)
    noise = [noise_parameters(p, temp_k, f, load="open") for f in freq]
    network.set_noise_a(frequency,
                        nfmin_db=np.array([10 * math.log10(n["fmin"]) for n in noise]),
                        gamma_opt=np.array([n["gamma_opt"] for n in noise]),
                        rn=np.array([n["rn"] for n in noise]))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(str(Path(path).with_suffix("")), skrf_comment=False)
    return network
