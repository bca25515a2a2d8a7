import math
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "noise_figure.py"
Z0 = 50.0


def run_measure(*args, temp_env=None):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_TEMP"}

    # numpy would start a thread per core on every call, and the cores are shared
    env["OPENBLAS_NUM_THREADS"] = "1"
    if temp_env is not None:
        env["SIGNOFF_TEMP"] = temp_env
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, args)],
        capture_output=True, text=True, env=env, timeout=60,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def run_ngspice(deck, directory, output):
    (directory / "deck.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=directory, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert (directory / output).is_file(), result.stdout + result.stderr
    return directory / output


def pi_pad(loss_db):
    k = 10 ** (loss_db / 20)
    return Z0 * (k + 1) / (k - 1), Z0 * (k * k - 1) / (2 * k)


def pad_spectra(tmp_path, loss_db, temp_c):
    shunt, series = pi_pad(loss_db)
    template = Template((CASES / "pi_pad.sp").read_text())
    deck = template.substitute(shunt=repr(shunt), series=repr(series), temp_c=temp_c)
    return run_ngspice(deck, tmp_path, "noise.dat")


def hot_pad_nf_db(loss_db, temp_k):
    loss = 10 ** (loss_db / 10)
    return 10 * math.log10(1 + (loss - 1) * temp_k / 290)


# attenuators

def test_hot_pad_formula():
    assert hot_pad_nf_db(6, 358.15) == pytest.approx(6.704, abs=0.001)
    assert hot_pad_nf_db(10, 358.15) == pytest.approx(10.833, abs=0.001)


@pytest.mark.parametrize("loss_db", [3, 10])
def test_pad_at_290_k_has_its_loss_as_noise_figure(tmp_path, loss_db):
    found = figures(run_measure(pad_spectra(tmp_path, loss_db, 16.85), "--temp-c", 16.85))
    assert found["nf_max_db"] == pytest.approx(loss_db, abs=0.05)
    assert found["nf_915_db"] == pytest.approx(loss_db, abs=0.05)

    # source EMF to a matched load is half, then the pad
    assert found["gain_915_db"] == pytest.approx(-20 * math.log10(2) - loss_db, abs=0.05)


@pytest.mark.parametrize("loss_db", [6, 10])
def test_hot_pad_is_referred_to_290_k(tmp_path, loss_db):
    spectra = pad_spectra(tmp_path, loss_db, 85)
    expected = hot_pad_nf_db(loss_db, 358.15)
    by_option = figures(run_measure(spectra, "--temp-c", 85))
    by_environment = figures(run_measure(spectra, temp_env="85"))
    for found in (by_option, by_environment):
        assert found["nf_max_db"] == pytest.approx(expected, abs=0.05)
        assert found["nf_915_db"] == pytest.approx(expected, abs=0.05)


# band and spot frequency

@pytest.mark.parametrize("case", ["band_low_edge.dat", "band_high_edge.dat"])
def test_worst_point_in_band(case):
    # both files hold F = 4 outside the band and F = 2, 1.5, 1.25 inside
    found = figures(run_measure(CASES / case, "--temp-c", 16.85))
    assert found["nf_max_db"] == pytest.approx(10 * math.log10(2), abs=0.001)
    assert found["nf_915_db"] == pytest.approx(10 * math.log10(1.5), abs=0.001)
    assert found["gain_915_db"] == pytest.approx(20, abs=0.001)


def test_band_option_moves_the_window():
    found = figures(run_measure(CASES / "band_low_edge.dat", "--temp-c", 16.85, "--band", 910e6, 960e6))
    assert found["nf_max_db"] == pytest.approx(10 * math.log10(4), abs=0.001)


def test_spot_frequency_is_interpolated():
    found = figures(run_measure(CASES / "band_low_edge.dat", "--temp-c", 16.85, "--at", 908.5e6))
    middle = (10 * math.log10(2) + 10 * math.log10(1.5)) / 2
    assert found["nf_915_db"] == pytest.approx(middle, abs=0.001)


def test_option_temperature_wins_over_environment():
    found = figures(run_measure(CASES / "band_low_edge.dat", "--temp-c", 16.85, temp_env="85"))
    assert found["nf_max_db"] == pytest.approx(10 * math.log10(2), abs=0.001)


# failures

def failure(result, words):
    assert result.returncode != 0
    assert "nf_max_db" not in result.stdout and "share_" not in result.stdout
    assert re.search(words, result.stderr, re.I), result.stderr


def test_missing_file_fails(tmp_path):
    failure(run_measure(tmp_path / "absent.dat", "--temp-c", 27), r"cannot read .*absent\.dat")


@pytest.mark.parametrize("case, words", [
    ("garbled_text.dat", r"garbled_text\.dat:2: not a number"),
    ("garbled_columns.dat", r"garbled_columns\.dat:2: expected 4 columns"),
    ("nan_noise.dat", r"nan"),
    ("negative_noise.dat", r"must be positive"),
    ("empty.dat", r"no noise data"),
])
def test_bad_file_fails(case, words):
    failure(run_measure(CASES / case, "--temp-c", 27), words)


def test_missing_temperature_fails():
    failure(run_measure(CASES / "band_low_edge.dat"), r"no simulation temperature")


@pytest.mark.parametrize("option, environment", [("hot", None), (None, "hot"), (None, "")])
def test_unparsed_temperature_fails(option, environment):
    args = [CASES / "band_low_edge.dat"] + (["--temp-c", option] if option else [])
    failure(run_measure(*args, temp_env=environment), r"not a temperature")


def test_noise_below_the_source_fails():
    # F = 1.25 at 290 K is less than the source's own noise at 200 C
    failure(run_measure(CASES / "band_low_edge.dat", "--temp-c", 200), r"below the thermal noise")


def test_band_without_points_fails():
    failure(run_measure(CASES / "band_low_edge.dat", "--temp-c", 27, "--band", 903e6, 914e6), r"no frequency point")


def test_spot_frequency_out_of_range_fails():
    failure(run_measure(CASES / "band_low_edge.dat", "--temp-c", 27, "--at", 960e6), r"outside the simulated")


# contributor shares

@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    directory = tmp_path_factory.mktemp("divider")
    return run_ngspice((CASES / "divider_shares.sp").read_text(), directory, "contributors.txt")


def test_divider_shares(divider):
    # at the output rs and rseries each give 4kT * 50 / 9, rshunt gives 4kT / 100 * (100 / 3)^2
    found = figures(run_measure(
        "--shares", divider, "--source", "^rs$",
        "--group", "series=rseries", "--group", "shunt=rshunt",
    ))
    assert found["share_series_pct"] == pytest.approx(100 / 3, rel=0.01)
    assert found["share_shunt_pct"] == pytest.approx(200 / 3, rel=0.01)
    assert found["share_other_pct"] == pytest.approx(0, abs=0.01)


def test_unmatched_generators_go_to_other(divider):
    found = figures(run_measure("--shares", divider, "--source", "^rs$", "--group", "series=rseries"))
    assert found["share_series_pct"] == pytest.approx(100 / 3, rel=0.01)
    assert found["share_other_pct"] == pytest.approx(200 / 3, rel=0.01)


def test_first_matching_group_wins(divider):
    found = figures(run_measure(
        "--shares", divider, "--source", "^rs$", "--group", "pad=xpad", "--group", "series=rseries",
    ))
    assert found["share_pad_pct"] == pytest.approx(100, abs=0.01)
    assert found["share_series_pct"] == pytest.approx(0, abs=0.01)


def test_top_level_resistor_has_its_own_group(tmp_path):
    # the series resistors share one path to the output, rshunt sees 101 || 50 ohm
    contributors = run_ngspice((CASES / "wiring_shares.sp").read_text(), tmp_path, "contributors.txt")
    found = figures(run_measure(
        "--shares", contributors, "--source", "^rs$", "--group", "wiring=^rwiring$", "--group", "pad=xpad",
    ))
    through = (50 / 151) ** 2
    shunt = (1 / (1 / 101 + 1 / 50)) ** 2 / 100
    added = through * (1 + 50) + shunt
    assert found["share_wiring_pct"] == pytest.approx(100 * through / added, rel=0.01)
    assert found["share_pad_pct"] == pytest.approx(100 * (50 * through + shunt) / added, rel=0.01)
    assert found["share_other_pct"] == pytest.approx(0, abs=0.01)


def test_group_matching_no_generator_fails(divider):
    failure(run_measure("--shares", divider, "--source", "^rs$", "--group", "wiring=^rwiring$"),
            r"group wiring matches no noise generator")


def test_missing_source_fails(divider):
    failure(run_measure("--shares", divider, "--source", "^rport$"), r"no noise generator matches")


def test_garbled_contributor_file_fails():
    failure(
        run_measure("--shares", CASES / "contributors_garbled.txt", "--source", "^rs$"),
        r"contributors_garbled\.txt:4: expected 'name = value'",
    )


def test_mosfet_parts_are_not_counted_twice(tmp_path):
    # BSIM4 devices are listed as onoise.<path> with parts .id, .1overf and others
    contributors = run_ngspice((CASES / "mosfet_shares.sp").read_text(), tmp_path, "contributors.txt")
    vectors = dict(re.findall(r"^(\S+) = (\S+)$", contributors.read_text(), re.M))
    transistor = float(vectors["onoise.m.xdut.xin.m1"]) ** 2
    load = float(vectors["onoise_r.xdut.xload.rload"]) ** 2

    found = figures(run_measure(
        "--shares", contributors, "--source", "^rs$", "--group", "core=xin", "--group", "load=xload",
    ))
    assert found["share_core_pct"] == pytest.approx(100 * transistor / (transistor + load), abs=0.1)
    assert found["share_load_pct"] == pytest.approx(100 * load / (transistor + load), abs=0.1)
    assert sum(found.values()) == pytest.approx(100, abs=0.01)


def test_device_named_like_a_part_fails(tmp_path):
    # r1_2 reads as the part "2" of r1, so its noise would be lost
    contributors = run_ngspice((CASES / "name_clash_shares.sp").read_text(), tmp_path, "contributors.txt")
    failure(run_measure("--shares", contributors, "--source", "^rs$"), r"not told apart")


def test_both_files_in_one_call(divider):
    found = figures(run_measure(
        CASES / "band_high_edge.dat", "--temp-c", 16.85,
        "--shares", divider, "--source", "^rs$", "--group", "series=rseries",
    ))
    assert set(found) == {"nf_max_db", "nf_915_db", "gain_915_db", "share_series_pct", "share_other_pct"}



# shares by the devices of a core netlist

RULES = ["--device", "input=nch:gate,xin_tail", "--device", "cascode=nch:out",
         "--device", "load=^r$:supply,out", "--group", "rest=xdut\\."]


def core_shares(directory, case, rules=RULES, netlist=None):
    directory.mkdir(exist_ok=True)
    contributors = run_ngspice((CASES / case).read_text(), directory, "contributors.txt")
    return run_measure(
        "--shares", contributors, "--source", "^rs$",
        "--netlist", netlist or CASES / case, "--core", "xdut=amp", *rules,
    )


def test_nested_and_flat_cores_give_the_same_shares(tmp_path):
    # the nested case names its inner nets xin.tail, so its rule nets are the top's only
    rules = ["--device", "input=nch:gate", "--device", "cascode=nch:out",
             "--device", "load=^r$:supply,out", "--group", "rest=xdut\\."]
    nested = figures(core_shares(tmp_path / "nested", "core_hierarchical.sp", rules))
    flat = figures(core_shares(tmp_path / "flat", "core_flat.sp", rules))
    assert nested.keys() == flat.keys()
    for name in nested:
        assert nested[name] == pytest.approx(flat[name], abs=0.01), name
    assert nested["share_input_pct"] > 10 and nested["share_cascode_pct"] > 0.1
    assert nested["share_load_pct"] > 10 and nested["share_rest_pct"] > 1


def test_device_rules_follow_nets_not_names(tmp_path):
    (tmp_path / "run").mkdir()
    contributors = run_ngspice((CASES / "core_flat.sp").read_text(), tmp_path / "run", "contributors.txt")
    vectors = {name: float(value) ** 2 for name, value in
               re.findall(r"^(\S+) = (\S+)$", contributors.read_text(), re.M)}
    parts = {
        "input": vectors["onoise.m.xdut.m7"],
        "cascode": vectors["onoise.m.xdut.m4"],
        "load": vectors["onoise_r.xdut.r9"],
        "rest": vectors["onoise_r.xdut.r3"],
    }
    found = figures(core_shares(tmp_path, "core_flat.sp"))
    added = sum(parts.values())
    for name, power in parts.items():
        assert found[f"share_{name}_pct"] == pytest.approx(100 * power / added, abs=0.05), name


def test_device_rules_of_one_name_add_up(tmp_path):
    (tmp_path / "run").mkdir()
    contributors = run_ngspice((CASES / "core_flat.sp").read_text(), tmp_path / "run", "contributors.txt")
    vectors = {name: float(value) ** 2 for name, value in
               re.findall(r"^(\S+) = (\S+)$", contributors.read_text(), re.M)}
    input_power, cascode = vectors["onoise.m.xdut.m7"], vectors["onoise.m.xdut.m4"]
    load = vectors["onoise_r.xdut.r9"] + vectors["onoise_r.xdut.r3"]

    found = figures(core_shares(tmp_path, "core_flat.sp", RULES + ["--device", "load=^r$:xin_tail"]))
    added = input_power + cascode + load
    assert found["share_load_pct"] == pytest.approx(100 * load / added, abs=0.05)
    assert found["share_rest_pct"] == pytest.approx(0, abs=0.01)


def test_path_groups_of_one_name_fail(divider):
    groups = ["--group", "pad=rseries", "--group", "pad=rshunt"]
    failure(run_measure("--shares", divider, "--source", "^rs$", *groups), r"group names must differ")


def test_device_rule_matching_nothing_fails(tmp_path):
    rules = RULES + ["--device", "ghost=pch:gate"]
    failure(core_shares(tmp_path, "core_flat.sp", rules), r"device rule ghost matches no device")


def test_generator_outside_the_netlist_fails(tmp_path):
    # the flat netlist has no xin or xcas, so the nested run's devices belong to nothing
    failure(core_shares(tmp_path, "core_hierarchical.sp", netlist=CASES / "core_flat.sp"),
            r"belongs to no device")


def test_garbled_netlist_fails(tmp_path):
    failure(core_shares(tmp_path, "core_flat.sp", netlist=CASES / "core_garbled.sp"), r"has no \.ends")


def test_missing_netlist_fails(tmp_path):
    failure(core_shares(tmp_path, "core_flat.sp", netlist=tmp_path / "absent.sp"), r"cannot read")


# a feed resistor whose body the kit leaves silent

@pytest.fixture(scope="module")
def feed_run(tmp_path_factory):
    directory = tmp_path_factory.mktemp("feed")
    deck = (CASES / "feed_shunt.sp").read_text().replace("${feed}", str(CASES / "feed_resistor.sp"))
    run_ngspice(deck, directory, "noise_feed.dat")
    return directory


def feed_measure(directory, *extra):
    return run_measure(
        directory / "noise_band.dat", "--temp-c", 16.85, "--shares", directory / "contributors.txt",
        "--source", "^rs$", "--netlist", CASES / "feed_shunt.sp", "--core", "xdut=pad",
        "--device", "feed=feedres:in", *extra,
    )


def test_feed_body_is_added(feed_run):
    # a 1 kohm shunt across 50 ohm gives F = 1 + 50/1000, its heads alone 1 + 50*20/1000^2
    found = figures(feed_measure(feed_run, "--feed", feed_run / "noise_feed.dat", "--feed-group", "feed"))
    assert found["nf_max_db"] == pytest.approx(10 * math.log10(1.05), abs=0.005)
    assert found["nf_915_db"] == pytest.approx(10 * math.log10(1.05), abs=0.005)
    assert found["feed_ohm"] == pytest.approx(1000, rel=1e-3)
    assert found["share_feed_pct"] == pytest.approx(100, abs=0.01)


def test_feed_heads_alone_without_the_body(feed_run):
    found = figures(feed_measure(feed_run))
    assert found["nf_max_db"] == pytest.approx(10 * math.log10(1.001), abs=0.002)


def test_feed_on_other_frequencies_fails(feed_run, tmp_path):
    shifted = tmp_path / "shifted.dat"
    rows = [line.split() for line in (feed_run / "noise_feed.dat").read_text().splitlines() if line.strip()]
    shifted.write_text("".join(f"{float(a) + 1e6} {b} {float(c) + 1e6} {d}\n" for a, b, c, d in rows))
    failure(feed_measure(feed_run, "--feed", shifted, "--feed-group", "feed"), r"frequencies differ")


def test_feed_group_must_be_a_device_rule(feed_run):
    result = feed_measure(feed_run, "--feed", feed_run / "noise_feed.dat", "--feed-group", "lg")
    assert result.returncode != 0 and "must name a --device rule" in result.stderr
