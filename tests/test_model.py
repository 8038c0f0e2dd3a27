"""The Verilog-A model and the fits that give its parameters."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import plot_stats  # noqa: E402

VA = ROOT / "model" / "kurtrim_amp.va"


# Pole fit: known answers

SWEEP = np.logspace(2, 8, 241)


def pairs_of(fit):
    return [(fit[f"pole{number}"], fit[f"zero{number}"]) for number in range(2, bench.PAIRS + 2)]


@pytest.mark.parametrize("a0, pole1, pole2, zero2", [
    (500.0, 5e3, 60e3, 40e3),
    (480.0, 6e3, 2e6, bench.ZERO_NONE),
    (620.0, 4.3e3, 400e3, 300e3),
])
@pytest.mark.parametrize("top", [None, 840e3])
def test_fit_recovers_two_poles_and_a_zero(a0, pole1, pole2, zero2, top):
    fit = bench.fit_open_loop(SWEEP, bench.open_loop_model(SWEEP, a0, pole1, pole2, zero2), top)

    # within 0.1% on an exact response, and within 0.01 dB and 0.01 degree over the band; the pair that the
    # response does not need cancels
    assert fit["a0"] == pytest.approx(a0, rel=1e-3)
    assert fit["pole1"] == pytest.approx(pole1, rel=1e-3)
    pairs = pairs_of(fit)
    found = [index for index, pair in enumerate(pairs) if pair[0] == pytest.approx(pole2, rel=1e-3)]
    assert len(found) == 1 and pairs[found[0]][1] == pytest.approx(zero2, rel=1e-3)
    spare = pairs[1 - found[0]]
    assert spare[0] == pytest.approx(spare[1], rel=1e-3) or spare[0] > 10 * fit["top_hz"]
    assert fit["error_db"] < 0.01 and fit["error_deg"] < 0.01


def test_fit_recovers_two_pairs():
    # the amplify mode's shape: a doublet from the feedback network, and a lead near the crossing
    truth = (490.0, 4.7e3, 44e3, 33e3, 1.04e6, 0.75e6)
    fit = bench.fit_open_loop(SWEEP, bench.open_loop_model(SWEEP, *truth), 1e6)
    assert fit["a0"] == pytest.approx(truth[0], rel=1e-3)
    assert fit["pole1"] == pytest.approx(truth[1], rel=1e-3)
    assert pairs_of(fit)[0] == pytest.approx(truth[2:4], rel=0.01)
    assert pairs_of(fit)[1] == pytest.approx(truth[4:6], rel=0.01)
    assert fit["error_deg"] < 0.01


def test_fit_stays_in_its_band():
    # a pole above the band leaves the fit inside it nearly alone
    gain = bench.open_loop_model(SWEEP, 500.0, 5e3, 60e3, 40e3) / (1 + 1j * SWEEP / 20e6) ** 2
    fit = bench.fit_open_loop(SWEEP, gain, 800e3)
    assert fit["top_hz"] == 800e3
    assert fit["pole1"] == pytest.approx(5e3, rel=0.01)
    assert fit["error_db"] < 0.05 and fit["error_deg"] < 0.2
    assert bench.response_error(SWEEP, bench.fit_response(SWEEP, fit), gain, 800e3)[1] < 0.2


def garbled(kind):
    frequency = SWEEP.copy()
    gain = bench.open_loop_model(frequency, 500.0, 5e3, 60e3, 40e3)
    if kind == "nan":
        gain[100] = np.nan
    elif kind == "unsorted":
        frequency[[10, 11]] = frequency[[11, 10]]
    elif kind == "short":
        frequency, gain = frequency[:10], gain[:10]
    elif kind == "lengths":
        gain = gain[:-1]
    elif kind == "no_unity":
        gain = gain * 1e6
    elif kind == "no_gain":
        gain = gain / 100
    elif kind == "zero":
        gain[50] = 0
    return frequency, gain


@pytest.mark.parametrize("kind", ["nan", "unsorted", "short", "lengths", "no_unity", "no_gain", "zero"])
def test_fit_fails_on_a_garbled_sweep(kind):
    with pytest.raises(bench.BenchError):
        bench.fit_open_loop(*garbled(kind))


def test_fit_fails_on_a_missing_sweep(tmp_path):
    with pytest.raises(bench.rawfile.RawFileError):
        bench.open_loop_gain(tmp_path / "missing.raw")


def test_loop_crossing():
    frequency = SWEEP
    loop = 0.15 * bench.open_loop_model(frequency, 500.0, 5e3)
    assert bench.loop_crossing(frequency, loop) == pytest.approx(5e3 * math.sqrt(75 ** 2 - 1), rel=0.01)
    with pytest.raises(bench.BenchError):
        bench.loop_crossing(frequency, 1e-4 * loop)


def test_response_error():
    measured = bench.open_loop_model(SWEEP, 500.0, 5e3, 60e3, 40e3)
    decibels, degrees = bench.response_error(SWEEP, measured * 1.01 * np.exp(0.02j), measured, 1e6)
    assert decibels == pytest.approx(20 * math.log10(1.01))
    assert degrees == pytest.approx(math.degrees(0.02))


# Output walls

def static_transfer(walls, a0):
    out = np.linspace(0.02, 1.15, 4001)
    held = (out - walls["vrest"] + walls["width_high"] * np.exp((out - walls["wall_high"]) / walls["width_high"])
            - walls["width_low"] * np.exp((walls["wall_low"] - out) / walls["width_low"]))
    return held / a0, out


def test_walls_come_back_from_the_model_transfer():
    walls = {"vrest": 0.72, "wall_high": 0.82, "width_high": 0.045, "wall_low": 0.22, "width_low": 0.035}
    vid, out = static_transfer(walls, 490.0)
    fit = bench.fit_walls(vid, out)
    assert fit["wall_high"] == pytest.approx(0.82, abs=0.005)
    assert fit["width_high"] == pytest.approx(0.045, rel=0.05)
    assert fit["wall_low"] == pytest.approx(0.22, abs=0.005)
    assert fit["width_low"] == pytest.approx(0.035, rel=0.05)
    assert fit["out_low"] == pytest.approx(0.02)
    assert fit["out_high"] == pytest.approx(1.15)


def test_walls_need_a_rising_transfer():
    walls = {"vrest": 0.72, "wall_high": 0.82, "width_high": 0.045, "wall_low": 0.22, "width_low": 0.035}
    vid, out = static_transfer(walls, 490.0)
    with pytest.raises(bench.BenchError):
        bench.fit_walls(vid, out[::-1])
    with pytest.raises(bench.BenchError):
        bench.fit_walls(vid, np.clip(out, 0.3, 0.7))


# Trim transfer

def test_transfer_error_is_taken_from_the_untrimmed_code():
    transistors = {(code, False): 1e-3 * (code - 32) for code in range(64)}
    model = {(code, False): 1e-3 * (code - 32) + 0.4e-3 for code in range(64)}
    assert bench.transfer_error(model, transistors) == pytest.approx(0.0, abs=1e-12)
    model[(63, False)] += 0.1e-3
    model[(0, False)] -= 0.05e-3
    assert bench.transfer_error(model, transistors) == pytest.approx(0.1e-3)


# ngspice output

def test_echoed_lines_are_read_and_counted():
    output = "seed 3 0.5 0.49\nnoise\nidd = -1.2e-4\n"
    assert bench.echoed(output, "seed", 1) == [[3.0, 0.5, 0.49]]
    assert bench.echoed(output, "idd") == [[-1.2e-4]]
    with pytest.raises(bench.BenchError):
        bench.echoed(output, "seed", 2)
    with pytest.raises(bench.BenchError):
        bench.echoed(output, "code")
    with pytest.raises(bench.BenchError):
        bench.echoed("seed 3 0.5 garbled\n", "seed")


def test_draws_are_fixed():
    first = bench.draws(bench.SEEDS)
    second = bench.draws(bench.SEEDS)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])
    assert sorted(first[0]) == list(range(bench.SEEDS))
    assert first[1].shape == (bench.SEEDS, bench.UNITS + 1)


def test_seed_offsets_take_the_spread_they_are_given():
    copies = np.random.default_rng(3).normal(0.5e-3, 1.1e-3, bench.CORE_COPIES)
    offsets = bench.seed_offsets({"model_vos": -0.2e-3}, copies, 1.25e-3)
    assert len(offsets) == bench.SEEDS
    assert np.std(offsets, ddof=1) == pytest.approx(1.25e-3)
    assert np.mean(offsets) == pytest.approx(-0.2e-3)


def test_bench_needs_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(key, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# Search timing and wrapper

def test_calibration_time_follows_the_search():
    assert bench.calibration_time({"SETTLE": 16, "DECIDE": 6}) == pytest.approx(535e-6)
    assert bench.calibration_time({"SETTLE": 16, "DECIDE": 11}) == pytest.approx(835e-6)
    rtl = "module kurtrim_sar #(\n  parameter int SETTLE = 16,\n  parameter int DECIDE = 11\n) ();"
    assert bench.search_parameters(rtl) == {"SETTLE": 16, "DECIDE": 11}
    with pytest.raises(bench.BenchError):
        bench.search_parameters("module kurtrim_sar #(parameter int SETTLE = 16) ();")


def test_search_parameters_of_the_logic():
    parameters = bench.search_parameters()
    assert bench.stop_time(parameters) > bench.EN_AT + bench.calibration_time(parameters) + bench.SETTLED_TO


@pytest.mark.parametrize("width, first, enable", [
    (3, "asar [cmp_d en_d clk_d] [az_d done_d cal_d t5_d", "en"),
    (5, "asar [probe_d sleep_d cmp_d en_d clk_d] [on_d az_d done_d cal_d t5_d", "on"),
])
def test_search_lines_follow_the_wrapper(width, first, enable):
    text = f"module kurtrim_sar_cosim (\n  input  logic [{width - 1}:0] din,\n  output logic [9:0] dout\n);"
    assert bench.wrapper_inputs(text) == width
    lines, node = bench.search_lines(width)
    assert node == enable
    assert any(line.startswith(first) for line in lines)
    assert f"r{enable} {enable}_drive {enable} 1k" in lines or enable == "en"


def test_wrapper_of_another_width_fails():
    with pytest.raises(bench.BenchError):
        bench.wrapper_inputs("module kurtrim_sar_cosim (input logic [3:0] din, output logic [8:0] dout);")
    assert bench.wrapper_inputs() in (3, 5)


def test_ktc_draws_follow_the_seed():
    class Corner:
        temp = 27.0

    first = bench.ktc_lines(Corner, 7, 600e-6, True)
    assert first == bench.ktc_lines(Corner, 7, 600e-6, True)
    assert first != bench.ktc_lines(Corner, 8, 600e-6, True)
    assert bench.ktc_lines(Corner, 7, 600e-6, False) == ["vktc ktc_noise 0 0"]
    values = [float(field) for line in first[1:-1] for field in line.split()[2::2]]
    assert np.std(values) == pytest.approx(math.sqrt(bench.BOLTZMANN * 300.15 / bench.CS), rel=0.3)


# The model itself, in ngspice

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not installed"
    output = tmp_path_factory.mktemp("osdi") / "kurtrim_amp.osdi"
    result = subprocess.run([openvaf, str(VA), "-o", str(output)], capture_output=True, text=True)
    assert result.returncode == 0 and output.is_file(), result.stdout + result.stderr
    return output


AMP = ("namp vdd 0 inp inn a b out 0 amp gm1=2e-4 itail=2e-5 rl=15k vos=0 en_white=20n en_corner=1k "
       "gain2=100 pole1=5k gain2_cal=50 pole1_cal=5k "
       "vrest=0.5 wall_high=1.5 width_high=0.05 wall_low=-0.5 width_low=0.05 out_low=-1 out_high=2 rout=100 "
       "idd=50u")


def run_deck(tmp_path, osdi, lines, control):
    deck = tmp_path / "model.cir"
    deck.write_text("\n".join(["model test", ".model amp kurtrim_amp", ".model unit kurtrim_dac_unit",
                               "vdd vdd 0 1.8", *lines, ".control", f"pre_osdi {osdi}",
                               "set num_threads=1", *control, ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "rror" not in output, output
    return {line.split()[0]: float(line.split()[2]) for line in output.splitlines()
            if len(line.split()) == 3 and line.split()[1] == "="}


def test_gain_is_gm_rl_times_stage_two(tmp_path, osdi):
    # 0.2 mV at the input: v(a, b) = gm1 rl vid = 0.6 mV, out = 0.5 + 100 x 0.6 mV
    values = run_deck(tmp_path, osdi, [AMP, "vinp inp 0 0.5002", "vinn inn 0 0.5"],
                      ["op", "let vab = v(a) - v(b)", "echo vab = $&vab", "echo out = $&v(out)"])
    assert values["vab"] == pytest.approx(0.6e-3, rel=0.01)
    assert values["out"] == pytest.approx(0.56, abs=1e-3)


def test_cal_picks_the_calibration_gain(tmp_path, osdi):
    # the same 0.2 mV with cal high: out = 0.5 + 50 x 0.6 mV
    amp = AMP.replace(" out 0 amp ", " out cal amp ")
    values = run_deck(tmp_path, osdi, [amp, "vinp inp 0 0.5002", "vinn inn 0 0.5", "vcal cal 0 1.8"],
                      ["op", "echo out = $&v(out)"])
    assert values["out"] == pytest.approx(0.53, abs=1e-3)


def test_unit_steers_into_a_with_its_bit_high(tmp_path, osdi):
    lines = ["vinp inp 0 0.5", "vinn inn 0 0.5", AMP, "nu0 vdd bit a b unit iu=0.1u error=0.05 vthreshold=0.9"]
    high = run_deck(tmp_path, osdi, lines + ["vbit bit 0 1.8"], ["op", "let vab = v(a) - v(b)", "echo vab = $&vab"])
    low = run_deck(tmp_path, osdi, lines + ["vbit bit 0 0"], ["op", "let vab = v(a) - v(b)", "echo vab = $&vab"])
    # 0.105 uA in 15 kOhm, into a or into b
    assert high["vab"] == pytest.approx(1.575e-3, rel=0.01)
    assert low["vab"] == pytest.approx(-1.575e-3, rel=0.01)


def test_input_noise_density_is_en(tmp_path, osdi):
    # follower: out tied to inn, so the input-referred density is en itself,
    # 20 nV/rtHz x sqrt(1 + 1 kHz / 50 kHz)
    lines = [AMP.replace(" inn ", " out ", 1), "vinp inp 0 dc 0.5 ac 1"]
    values = run_deck(tmp_path, osdi, lines,
                      ["noise v(out) vinp lin 2 50k 51k", "setplot previous",
                       "let density = inoise_spectrum[0]", "echo density = $&density"])
    assert values["density"] == pytest.approx(20e-9 * math.sqrt(1.02), rel=0.02)


# Histogram

def test_histogram_from_seeds(tmp_path):
    seeds = tmp_path / "model_seeds.csv"
    seeds.write_text("seed,offset_v,code\n0,0.0002,31\n1,-0.0003,33\n")
    output = tmp_path / "stats.png"
    assert plot_stats.main([str(output), f"tt={seeds}", "--source", "test"]) == 0
    assert output.stat().st_size > 1000


@pytest.mark.parametrize("text", [None, "seed,offset_v,code\n", "seed,offset_v,code\n0,garbled,31\n",
                                  "seed,offset_v,code\n0,0.0001,64\n"])
def test_histogram_fails_on_bad_seeds(tmp_path, text):
    seeds = tmp_path / "model_seeds.csv"
    if text is not None:
        seeds.write_text(text)
    assert plot_stats.main([str(tmp_path / "stats.png"), f"tt={seeds}", "--source", "test"]) == 1
