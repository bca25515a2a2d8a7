import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from lna_model import SPOT, ParameterError, responses

# columns that the ports testbench writes for each driven port, after the frequency
PORT_COLUMNS = ["i_pad", "i_src", "i_tank", "i_out", "gate", "x"]


APPLICATION = ["lg_h", "lg_loss_ohm", "lg_par_f", "rs_ohm", "cpad_f", "ls_h", "ls_loss_ohm", "ls_shunt_f",
               "ld_h", "ld_loss_ohm", "ld_shunt_f", "mixer_f", "mixer_ohm"]


def printed_figure(text, name, where):
    """The value that a log prints as "name = value", which must be a finite number."""
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise ParameterError(f"{where} printed no {name}")
    try:
        value = float(match[1])
    except ValueError:
        raise ParameterError(f"{where} printed {name} = {match[1]}") from None
    if not math.isfinite(value):
        raise ParameterError(f"{where} printed {name} = {match[1]}")
    return value


def application(log):
    """Board, pad and spiral elements as the ports testbench printed them from its simulation.

    A coil's loss is kept as its Q at 915 MHz, the frequency at which the
    netlists state it. The spirals' losses are read from the dc drop across
    them, since their metal resistors report the value at the nominal
    temperature.
    """
    printed = {}
    for name in APPLICATION:
        printed[name] = printed_figure(log, name, "the ports testbench")
        if printed[name] <= 0:
            raise ParameterError(f"the ports testbench printed {name} = {printed[name]:g}")

    run = "ports testbench, the applied amplifier's element"
    values = {name: (printed[name], run) for name in ("rs_ohm", "cpad_f", "mixer_f", "mixer_ohm")}
    values["lg_par_f"] = (printed["lg_par_f"], f"{run}, across the whole part")
    losses = {"lg": "from its series resistance", "ls": "from the dc drop across its series resistance",
              "ld": "from the dc drop across its series resistance"}
    for coil, source in losses.items():
        inductance, loss = printed[f"{coil}_h"], printed[f"{coil}_loss_ohm"]
        values[f"{coil}_h"] = (inductance, run)
        values[f"{coil}_q"] = (2 * math.pi * SPOT * inductance / loss, f"{run}, {source}")
    for coil in ("ls", "ld"):
        values[f"{coil}_shunt_f"] = (printed[f"{coil}_shunt_f"], f"{run}, both ends")
    values["q_hz"] = (SPOT, "the frequency at which every coil's q is quoted")
    return values


def read_port(path):
    """Frequency and {column: complex vector} of one wrdata file of the ports testbench."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 3 * len(PORT_COLUMNS) or data.shape[0] < 2:
        raise ParameterError(f"{path}: expected {3 * len(PORT_COLUMNS)} columns on two or more lines")
    if not np.all(np.isfinite(data)):
        raise ParameterError(f"{path}: NaN or infinite value")
    freq = data[:, 0]
    if not np.all(data[:, 0::3] == freq[:, None]):
        raise ParameterError(f"{path}: the vectors are on different frequencies")
    columns = {}
    for number, name in enumerate(PORT_COLUMNS):
        value = data[:, 1 + 3 * number] + 1j * data[:, 2 + 3 * number]
        # ngspice gives a source's current from its plus node through it, so flip it into the core
        columns[name] = -value if name.startswith("i_") else value
    return freq, columns


def port_parameters(folder):
    """Input network, m1, m2, tank and output from the core with one port driven at a time.

    Every port is held at its dc level and driven in turn with 1 V
    (files ports_pad, ports_src, ports_tank and ports_out), and
    the gate and x nets are probed. Each element comes from the equation in
    which it is best conditioned, in this order.
    """
    folder = Path(folder)
    runs = {}
    freq = None
    for port in ("pad", "src", "tank", "out"):
        freq_port, runs[port] = read_port(folder / f"ports_{port}")
        if freq is not None and not np.array_equal(freq, freq_port):
            raise ParameterError(f"ports_{port} is on other frequencies than ports_pad")
        freq = freq_port
    if not freq[0] < SPOT < freq[-1]:
        raise ParameterError(f"the port runs span {freq[0]:g} to {freq[-1]:g} Hz, not {SPOT:g} Hz")
    pad, src, tank, out = (runs[port] for port in ("pad", "src", "tank", "out"))
    s = 2j * math.pi * freq

    # dc block: with src driven and pad held, the pad's current comes only through cin
    cin = (src["i_pad"] / (-s * src["gate"])).real

    # wiring from out to the pad, which the gain's feedback feels
    cpad_out = (-out["i_pad"] / s).real
    cpad = ((pad["i_pad"] - s * cin * (1 - pad["gate"])) / s).real - cpad_out

    # gate node with pad driven and with src driven: ygate, ctot and cgd
    ygate = np.empty(len(freq), dtype=complex)
    ctot, cgd = np.empty(len(freq)), np.empty(len(freq))
    for k in range(len(freq)):
        rows = []
        for run, vs in ((pad, 0.0), (src, 1.0)):
            g, x = run["gate"][k], run["x"][k]
            rows.append([g, s[k] * (g - vs), s[k] * (g - x)])
        through_cin = [s[k] * cin[k] * (1 - pad["gate"][k]), -s[k] * cin[k] * src["gate"][k]]
        a = np.array(rows)
        real = np.block([[a.real[:, :1], -a.imag[:, :1], a.real[:, 1:]],
                         [a.imag[:, :1], a.real[:, :1], a.imag[:, 1:]]])
        solution = np.linalg.solve(real, np.concatenate([np.real(through_cin), np.imag(through_cin)]))
        ygate[k], ctot[k], cgd[k] = solution[0] + 1j * solution[1], solution[2], solution[3]

    # wiring from the tank to the gate, from the gate node with the tank driven
    cgate_tank = ((-s * cin * tank["gate"] - ygate * tank["gate"] - s * ctot * tank["gate"]
                   - s * cgd * (tank["gate"] - tank["x"])) / (s * (tank["gate"] - 1))).real

    # m2 as seen from x, with the tank held: the tank's current comes through m2 and that wiring
    gm2 = -(pad["i_tank"] + s * cgate_tank * pad["gate"]) / pad["x"]

    # m1's gm and drain admittance from the src current with the pad driven and the tank driven
    gm, yo1 = (np.empty(len(freq), dtype=complex) for _ in range(2))
    for k in range(len(freq)):
        a = -np.array([[pad["gate"][k], pad["x"][k]], [tank["gate"][k], tank["x"][k]]])
        b = np.array([pad["i_src"][k] + s[k] * ctot[k] * pad["gate"][k],
                      tank["i_src"][k] + s[k] * ctot[k] * tank["gate"][k]])
        gm[k], yo1[k] = np.linalg.solve(a, b)

    def m1_current(run, vs):
        return gm * (run["gate"] - vs) + yo1 * (run["x"] - vs)

    # x node with the pad driven, then the body effect with src driven
    yx = (-s * cgd * (pad["x"] - pad["gate"]) - m1_current(pad, 0.0) - gm2 * pad["x"]) / pad["x"]
    gmb = (yx * src["x"] + s * cgd * (src["x"] - src["gate"]) + m1_current(src, 1.0) + gm2 * src["x"])
    ysrc = src["i_src"] - s * ctot * (1 - src["gate"]) + m1_current(src, 1.0) - gmb

    # output branch with out driven: cout to the tank, its bottom plate on outc, rout from outc to out.
    # the tank's current gives cout and the time constant of rout with everything on outc, and the
    # out current less the pad's coupling gives that capacitance and any conductance at out
    series = -1 / out["i_tank"]
    cout = -1 / (s.imag * series.imag)
    time_constant = series.real * cout
    outc = 1 / (1 + s * time_constant)
    ratio = (out["i_out"] - s * cpad_out) / (s * outc)
    gout = -s.imag * ratio.imag
    coutc = ratio.real - gout * time_constant
    rout = time_constant / coutc
    cout_bottom = coutc - cout

    # m2's output admittance from the x node with the tank driven, then the tank itself less the
    # output branch to the held out port
    gds2 = (yx * tank["x"] + s * cgd * (tank["x"] - tank["gate"]) + m1_current(tank, 0.0)
            + gm2 * tank["x"])
    branch = 1 / (1 / (s * cout) + 1 / (s * cout_bottom + 1 / rout))
    ytank = tank["i_tank"] - branch - s * cgate_tank * (1 - tank["gate"]) + gm2 * tank["x"] - gds2

    at = int(np.argmin(abs(freq - SPOT)))
    if abs(freq[at] - SPOT) > 1e3:
        raise ParameterError(f"the port runs have no point at {SPOT:g} Hz")
    w = 2 * math.pi * SPOT

    # src: junctions and wiring in parallel with the damper's two series sections
    scale = np.array([1e-12, 100.0, 1e-12, 100.0, 1e-12])

    def damper_error(values):
        csrc, rdamp, cdamp, rdamp2, cdamp2 = values * scale
        model = s * csrc + s * cdamp / (1 + s * rdamp * cdamp) + s * cdamp2 / (1 + s * rdamp2 * cdamp2)
        return np.concatenate([(model - ysrc).real, (model - ysrc).imag]) / abs(ysrc).max()

    fit = least_squares(damper_error, [0.3, 1.0, 0.8, 3.0, 1.0], bounds=([0] * 5, [np.inf] * 5))
    if not fit.success or np.max(np.abs(fit.fun)) > 0.02:
        raise ParameterError(f"the src admittance does not fit a capacitor beside a two-section damper "
                             f"(worst error {np.max(np.abs(fit.fun)):.3f} of its largest value)")
    csrc, *sections = fit.x * scale
    (rdamp, cdamp), (rdamp2, cdamp2) = sorted([sections[:2], sections[2:]], key=lambda rc: rc[0] * rc[1])

    ports = "ports testbench"
    values = {
        "cin_f": (cin[at], f"{ports}, src driven: pad current over the gate's voltage"),
        "cpad_core_f": (cpad[at], f"{ports}, pad driven: pad current less cin's and the wiring's"),
        "cgate_tank_f": (cgate_tank[at], f"{ports}, gate node with the tank driven"),
        "cpad_out_f": (cpad_out[at], f"{ports}, out driven: pad current"),
        "cgate_f": (ygate[at].imag / w, f"{ports}, gate node with pad and src driven in turn"),
        "ggate_s": (ygate[at].real, f"{ports}, gate node with pad and src driven in turn"),
        "ctot_f": (ctot[at], f"{ports}, gate node with pad and src driven in turn"),
        "cgd_f": (cgd[at], f"{ports}, gate node with pad and src driven in turn"),
        "gm_s": (abs(gm[at]), f"{ports}, src current with pad and tank driven in turn"),
        "gm_delay_s": (-np.angle(gm[at]) / w, f"{ports}, phase of gm at 915 MHz"),
        "go1_s": (yo1[at].real, f"{ports}, src current with pad and tank driven in turn"),
        "cds1_f": (yo1[at].imag / w, f"{ports}, src current with pad and tank driven in turn"),
        "gmb_s": (gmb[at].real, f"{ports}, x node with src driven"),
        "cmb_f": (-gmb[at].imag / w, f"{ports}, x node with src driven"),
        "csrc_f": (csrc, f"{ports}, src admittance with src driven, fitted from 715 to 1115 MHz"),
        "rdamp_ohm": (rdamp, f"{ports}, src admittance with src driven, fitted from 715 to 1115 MHz"),
        "cdamp_f": (cdamp, f"{ports}, src admittance with src driven, fitted from 715 to 1115 MHz"),
        "rdamp2_ohm": (rdamp2, f"{ports}, src admittance with src driven, fitted from 715 to 1115 MHz"),
        "cdamp2_f": (cdamp2, f"{ports}, src admittance with src driven, fitted from 715 to 1115 MHz"),
        "cx_f": (yx[at].imag / w, f"{ports}, x node with pad driven"),
        "gx_s": (yx[at].real, f"{ports}, x node with pad driven"),
        "gm2_s": (gm2[at].real, f"{ports}, tank current over x's voltage with pad driven"),
        "gds2_s": (gds2[at].real, f"{ports}, x node with tank driven"),
        "cds2_f": (gds2[at].imag / w, f"{ports}, x node with tank driven"),
        "ctank_f": (ytank[at].imag / w, f"{ports}, tank driven: tank current less m2's and the couplings'"),
        "gtank_s": (ytank[at].real, f"{ports}, tank driven: tank current less m2's and the couplings'"),
        "cout_f": (cout[at], f"{ports}, out driven: tank current"),
        "rout_ohm": (rout[at], f"{ports}, out driven: tank current and out current less the pad's coupling"),
        "cout_bottom_f": (cout_bottom[at], f"{ports}, out driven: tank current and out current less the "
                                           f"pad's coupling"),
        "gout_s": (max(0.0, gout[at]), f"{ports}, out driven: tank current and out current less the "
                                       f"pad's coupling"),
    }
    return {name: (float(value), run) for name, (value, run) in values.items()}


def group_powers(path, netlists, core, rules):
    """Output noise power of each device group of a one-point .noise run, in V^2/Hz."""
    from noise_figure import core_devices, device_group, generator_powers, read_vectors

    powers = generator_powers(read_vectors(path))
    prefix, leaves = core_devices(netlists, core)
    sums = {name: 0.0 for name, _, _ in rules}
    for generator, power in powers.items():
        name = device_group(generator, prefix, leaves, rules)
        if name in sums:
            sums[name] += power
    for name, power in sums.items():
        if power <= 0:
            raise ParameterError(f"{path}: no noise from the {name} devices")
    return sums


def transistor_noise(values, temp_k, measured):
    """gamma1, delta1 and gamma2 that give the measured m1 and m2 noise at each source resistance.

    measured is [(source resistance, {"m1": V^2/Hz, "m2": V^2/Hz})]. Drain
    noise and gate noise enter m1's power as gamma1 a + delta1 b + sqrt(gamma1
    delta1) c, so the two unknowns come from two or more source resistances.
    """
    if len(measured) < 2:
        raise ParameterError("the transistors' noise needs runs from two source resistances")

    def powers(gamma1, delta1, gamma2, rs):
        trial = {**values, "gamma1": gamma1, "delta1": delta1, "gamma2": gamma2}
        return responses(trial, temp_k, SPOT, 1 / rs)["powers"]

    def error(unknowns):
        gamma1, delta1 = unknowns
        return [powers(gamma1, delta1, 1.0, rs)["m1"] / sim["m1"] - 1 for rs, sim in measured]

    # two source resistances can leave two exact answers, so the fit starts near delta1 = 0, as the
    # kit has no induced gate noise. that start can stick at delta1 = 0 when the correlated term is
    # negative, since its slope is infinite there, and only then is it retried from above
    for start in ([1.0, 0.1], [1.0, 3.0]):
        fit = least_squares(error, start, bounds=([0, 0], [np.inf, np.inf]), x_scale=[1.0, 1.0])
        if fit.success and np.max(np.abs(fit.fun)) <= 0.05:
            break
    if not fit.success or np.max(np.abs(fit.fun)) > 0.05:
        raise ParameterError(f"m1's noise does not fit drain and gate noise (worst error "
                             f"{np.max(np.abs(fit.fun)):.3f})")
    gamma1, delta1 = fit.x
    ratios = [sim["m2"] / powers(gamma1, delta1, 1.0, rs)["m2"] for rs, sim in measured]
    gamma2 = float(np.mean(ratios))
    if max(abs(ratio / gamma2 - 1) for ratio in ratios) > 0.05:
        raise ParameterError(f"m2's noise does not follow one gamma at both source resistances: {ratios}")
    return {"gamma1": float(gamma1), "delta1": float(delta1), "gamma2": gamma2, "fit": fit.fun}
