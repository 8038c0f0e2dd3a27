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


def response(frequency, a0, pole1, pole2, zero):
    s = 1j * frequency
    return a0 * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))


# Pole fit

@pytest.mark.parametrize("a0, pole1, pole2, zero", [
    (500.0, 5e3, 60e3, 40e3),
    (400.0, 4e3, 2e6, 1e12),
    (620.0, 4.3e3, 190e3, 130e3),
])
def test_fit_matches_gain_at_the_loop_crossing(a0, pole1, pole2, zero):
    frequency = np.logspace(0, 8, 801)
    gain = response(frequency, a0, pole1, pole2, zero)
    loop = 0.15 * gain
    fit = bench.fit_poles(frequency, gain, loop)

    assert fit["a0"] == pytest.approx(a0, rel=1e-3)
    assert fit["pole1"] == pytest.approx(pole1, rel=0.05)
    fc = fit["crossing_hz"]
    assert abs(0.15 * response(fc, a0, pole1, pole2, zero)) == pytest.approx(1.0, rel=0.01)
    model = response(fc, fit["a0"], fit["pole1"], fit["pole2"], fit["zero"])
    measured = response(fc, a0, pole1, pole2, zero)
    assert abs(model) == pytest.approx(abs(measured), rel=0.01)
    assert math.degrees(np.angle(model)) == pytest.approx(math.degrees(np.angle(measured)), abs=0.3)


def test_fit_needs_a_loop_crossing():
    frequency = np.logspace(0, 8, 801)
    gain = response(frequency, 500.0, 5e3, 1e6, 1e12)
    with pytest.raises(bench.BenchError):
        bench.fit_poles(frequency, gain, 1e-4 * gain)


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
    assert first[1].shape == (bench.SEEDS, bench.UNITS + 1)


def test_bench_needs_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# The model itself, in ngspice

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not installed"
    output = tmp_path_factory.mktemp("osdi") / "kurtrim_amp.osdi"
    result = subprocess.run([openvaf, str(VA), "-o", str(output)], capture_output=True, text=True)
    assert result.returncode == 0 and output.is_file(), result.stdout + result.stderr
    return output


AMP = ("namp vdd 0 inp inn a b out amp gm1=2e-4 itail=2e-5 rl=15k vos=0 en_white=20n en_corner=1k "
       "gain2=100 pole1=5k pole2=1e12 zero=1e12 vrest=0.5 wall_high=1.5 width_high=0.05 "
       "wall_low=-0.5 width_low=0.05 out_low=-1 out_high=2 rout=100 idd=50u")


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
