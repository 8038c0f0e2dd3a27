"""Tests of the raw-file reader, the measurements and the post scripts."""

import math
import os
import re
import shutil
import struct
import subprocess
import sys
from pathlib import Path

# numpy is kept on one thread here and in the post runs, because the test
# machines are shared
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import figures, rawfile  # noqa: E402
from measure.figures import MeasureError  # noqa: E402
from measure.rawfile import RawFileError  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15


# helpers

def write_raw(path, plots, binary=True):
    """Raw file in the ngspice layout from (plotname, names, types, table) tuples."""
    with open(path, "wb") as stream:
        for plotname, names, types, table in plots:
            table = np.asarray(table)
            is_complex = np.iscomplexobj(table)
            lines = [
                "Title: synthetic",
                f"Plotname: {plotname}",
                f"Flags: {'complex' if is_complex else 'real'}",
                f"No. Variables: {len(names)}",
                f"No. Points: {len(table)}",
                "Variables:",
            ]
            lines += [f"\t{number}\t{name}\t{kind}" for number, (name, kind) in enumerate(zip(names, types))]
            lines.append("Binary:" if binary else "Values:")
            stream.write(("\n".join(lines) + "\n").encode())
            if binary:
                if is_complex:
                    pairs = np.stack((table.real, table.imag), axis=-1)
                    stream.write(pairs.astype("<f8").tobytes())
                else:
                    stream.write(table.astype("<f8").tobytes())
                continue
            for point, row in enumerate(table):
                if is_complex:
                    cells = [f"{value.real:.16e},{value.imag:.16e}" for value in row]
                else:
                    cells = [f"{value:.16e}" for value in row]
                stream.write((f" {point}\t" + "\n\t".join(cells) + "\n\n").encode())


def run_deck(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in log.lower(), log
    return folder


def run_module(module, *arguments, env=None):
    env = dict(os.environ if env is None else env, OPENBLAS_NUM_THREADS="1")
    result = subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT,
                            capture_output=True, text=True, env=env)
    return result.returncode, result.stdout, result.stderr


def post(bench, folder):
    code, stdout, stderr = run_module("measure.post", bench, "--dir", str(folder))
    assert code == 0, stderr
    assert stderr == ""
    values = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unexpected line on stdout: {line!r}"
        values[match[1]] = float(match[2])
    return values


def assert_fails(bench, folder, pattern):
    code, stdout, stderr = run_module("measure.post", bench, "--dir", str(folder))
    assert code != 0
    assert stdout == ""
    assert len(stderr.splitlines()) == 1, stderr
    assert re.search(pattern, stderr), stderr


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    number, suffix = re.fullmatch(r"([-+.\deE]+?)(meg|[tgkmunpf])?", text.lower()).groups()
    return float(number) * scale.get(suffix, 1.0)


def one_pole(frequency, gain=200e3, corner=265e3):
    return gain / (1 + 1j * frequency / corner)


@pytest.fixture(scope="module")
def ngspice_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    for deck in ("measure_rc_ac.cir", "measure_resistor_noise.cir", "measure_rc_step.cir",
                 "measure_loop_bilateral.cir", "measure_system.cir", "measure_several_plots.cir"):
        run_deck(deck, folder)
    return folder


# reader

@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_synthetic_plots_read_back(tmp_path, binary):
    frequency = np.logspace(1, 6, 11)
    response = one_pole(frequency)
    time = np.array([0.0, 1e-9, 3e-9, 1e-6])
    current = np.array([0.0, -1e-4, -2.5e-4, 1e-7])
    path = tmp_path / "two.raw"
    write_raw(path, [
        ("AC Analysis", ["frequency", "v(out)"], ["frequency", "voltage"],
         np.column_stack((frequency, response))),
        ("Transient Analysis", ["time", "i(vvdd)"], ["time", "current"], np.column_stack((time, current))),
    ], binary)

    first, second = rawfile.read(path)
    assert first.plotname == "AC Analysis" and first.is_complex
    assert np.array_equal(first.vector("frequency"), frequency)
    assert np.array_equal(first.vector("v(out)"), response)
    assert second.plotname == "Transient Analysis" and not second.is_complex
    assert np.array_equal(second.vector("time"), time)
    assert np.array_equal(second.vector("vvdd#branch"), current)
    assert rawfile.read_plot(path, "time").plotname == "Transient Analysis"


def test_ngspice_binary_and_ascii_agree(ngspice_runs):
    for stem, vector in (("tia_ac", "v(out)"), ("tia_noise", "inoise_spectrum"), ("rc_step", "v(out)")):
        binary = rawfile.read(ngspice_runs / f"{stem}.raw")[0]
        ascii = rawfile.read(ngspice_runs / f"{stem}_ascii.raw")[0]
        assert binary.names == ascii.names
        assert np.allclose(binary.vector(vector), ascii.vector(vector), rtol=1e-12, atol=0)


def test_ngspice_noise_plots(ngspice_runs):
    spectra, integrated = rawfile.read(ngspice_runs / "tia_noise_ascii.raw")
    assert spectra.plotname == "Noise Spectral Density Curves"
    assert spectra.names == ["frequency", "inoise_spectrum", "onoise_spectrum"]
    assert integrated.plotname == "Integrated Noise"
    assert integrated.names == ["v(onoise_total)", "i(inoise_total)"]


def test_ngspice_several_plots_in_one_file(ngspice_runs):
    names = ["AC Analysis", "Transient Analysis", "Noise Spectral Density Curves", "Integrated Noise",
             "Operating Point"]
    binary = rawfile.read(ngspice_runs / "several.raw")
    ascii = rawfile.read(ngspice_runs / "several_ascii.raw")
    assert [plot.plotname for plot in binary] == [plot.plotname for plot in ascii] == names
    for first, second in zip(binary, ascii):
        assert first.names == second.names and first.is_complex == second.is_complex
        for name in first.names:
            assert np.allclose(first.vector(name), second.vector(name), rtol=1e-12, atol=0), name

    ac, transient, spectra, integrated, operating = binary
    assert ac.is_complex and not transient.is_complex
    assert abs(ac.vector("v(out)")[0]) == pytest.approx(200e3, rel=1e-4)
    assert transient.vector("time")[-1] == pytest.approx(4e-6)
    density = math.sqrt(4 * BOLTZMANN * KELVIN_27C / 200e3)
    assert spectra.vector("inoise_spectrum")[0] == pytest.approx(density, rel=1e-3)
    assert integrated.points == operating.points == 1
    assert rawfile.read_plot(ngspice_runs / "several.raw", "onoise_total").plotname == "Integrated Noise"


def test_ngspice_rc_step(ngspice_runs):
    plot = rawfile.read_plot(ngspice_runs / "rc_step.raw", "v(out)")
    time, out = plot.vector("time"), plot.vector("v(out)")
    assert np.interp(2.001e-6, time, out) == pytest.approx(1 - math.exp(-1), rel=5e-3)
    assert np.interp(0.9e-6, time, out) == pytest.approx(0.0, abs=1e-9)


def test_ngspice_system_names(ngspice_runs):
    plot = rawfile.read_plot(ngspice_runs / "system.raw", "time")
    assert "i(vvdd)" in plot.names
    assert "i(@ipd[current])" in plot.names
    assert plot.vector("@ipd[current]").max() * 1e6 == pytest.approx(1.0, rel=1e-9)
    assert plot.vector("i(vvdd)").mean() * 1e6 == pytest.approx(-100, rel=1e-6)


def _garble(path, old, new):
    path.write_bytes(path.read_bytes().replace(old, new, 1))


@pytest.mark.parametrize("fault, message", [
    ("missing", "not found"),
    ("empty", "empty"),
    ("truncated binary", "garbled raw file"),
    ("truncated ascii", "garbled raw file"),
    ("garbled header", "garbled raw file"),
    ("garbled value", "garbled raw file"),
    ("binary noise", "garbled raw file"),
    ("blank", "no plot"),
    ("unknown flags", "unknown flags"),
    ("variable count", "lists 2 variables, not the 3"),
    ("garbled variable line", "garbled variable line"),
])
def test_reader_rejects_bad_files(tmp_path, fault, message):
    table = np.column_stack((np.logspace(1, 6, 6), one_pole(np.logspace(1, 6, 6))))
    plots = [("AC Analysis", ["frequency", "v(out)"], ["frequency", "voltage"], table)]
    path = tmp_path / "tia_ac.raw"
    if fault == "empty":
        path.write_bytes(b"")
    elif fault == "truncated binary":
        write_raw(path, plots)
        path.write_bytes(path.read_bytes()[:-8])
    elif fault == "truncated ascii":
        write_raw(path, plots, binary=False)
        path.write_bytes(b"\n".join(path.read_bytes().split(b"\n")[:-6]))
    elif fault == "garbled header":
        write_raw(path, plots)
        _garble(path, b"No. Points: 6", b"No. Points: six")
    elif fault == "garbled value":
        write_raw(path, plots, binary=False)
        _garble(path, b"e+03,", b"e+0x,")
    elif fault == "binary noise":
        path.write_bytes(bytes(range(256)) * 4)
    elif fault == "blank":
        path.write_bytes(b"\n  \n")
    elif fault == "unknown flags":
        write_raw(path, plots)
        _garble(path, b"Flags: complex", b"Flags: compound")
    elif fault == "variable count":
        write_raw(path, plots)
        _garble(path, b"No. Variables: 2", b"No. Variables: 3")
    elif fault == "garbled variable line":
        write_raw(path, plots)
        _garble(path, b"Variables:\n\t0", b"Variables:\nx\t0")

    with pytest.raises(RawFileError, match=message):
        rawfile.read(path)
    assert_fails("tia_ac", tmp_path, message)


def test_plot_cut_in_its_header_fails_where_it_is_needed(tmp_path):
    # spicelib drops text after the last whole plot, so a second plot cut inside its
    # header is not read at all, and a post script fails on the vector it needed
    frequency = np.logspace(1, 6, 6)
    time = np.array([0.0, 1e-6, 2e-6])
    path = tmp_path / "tia_ac.raw"
    write_raw(path, [
        ("Transient Analysis", ["time", "v(in)"], ["time", "voltage"], np.column_stack((time, time))),
        ("AC Analysis", ["frequency", "v(out)"], ["frequency", "voltage"],
         np.column_stack((frequency, one_pole(frequency))))])
    data = path.read_bytes()
    path.write_bytes(data[:data.index(b"Plotname: AC Analysis") + 30])

    assert [plot.plotname for plot in rawfile.read(path)] == ["Transient Analysis"]
    with pytest.raises(RawFileError, match="no vector frequency in plot 'Transient Analysis'"):
        rawfile.read_plot(path, "frequency", "v(out)")
    assert_fails("tia_ac", tmp_path, "no vector")


def test_reader_rejects_missing_vector_and_nan(tmp_path):
    frequency = np.logspace(1, 6, 6)
    response = one_pole(frequency)
    response[2] = complex("nan")
    write_raw(tmp_path / "tia_ac.raw", [
        ("AC Analysis", ["frequency", "v(in)", "v(out)"], ["frequency", "voltage", "voltage"],
         np.column_stack((frequency, one_pole(frequency), response)))])

    plot = rawfile.read(tmp_path / "tia_ac.raw")[0]
    assert np.all(np.isfinite(plot.vector("v(in)")))
    with pytest.raises(RawFileError, match="NaN"):
        plot.vector("v(out)")
    with pytest.raises(RawFileError, match="no vector v\\(mid\\)"):
        rawfile.read_plot(tmp_path / "tia_ac.raw", "v(mid)")
    assert_fails("tia_ac", tmp_path, "NaN")

    write_raw(tmp_path / "tia_ac.raw", [
        ("AC Analysis", ["frequency", "v(in)"], ["frequency", "voltage"],
         np.column_stack((frequency, one_pole(frequency))))])
    assert_fails("tia_ac", tmp_path, "no vector v\\(out\\)")


# transimpedance

def test_one_pole_transimpedance():
    # 1 kHz falls between points, so it is interpolated
    frequency = np.logspace(math.log10(13), 8, 141)
    result = figures.transimpedance(frequency, one_pole(frequency))
    assert result["zt_kohm"] == pytest.approx(abs(one_pole(1e3)) / 1e3, rel=1e-4)
    assert result["bw_khz"] == pytest.approx(265, rel=0.01)
    assert result["peaking_db"] == pytest.approx(0, abs=1e-3)


def resonance(frequency, center, depth):
    ratio = frequency / center
    return 1 + depth * ratio**2 / (1 + ratio**4)


def test_bandwidth_takes_first_fall_and_peaking_the_highest_peak():
    frequency = np.logspace(1, 8, 701)

    early_notch = one_pole(frequency, corner=10e6) / resonance(frequency, 200e3, 1.0)
    result = figures.transimpedance(frequency, early_notch)
    assert 100e3 < result["bw_khz"] * 1e3 < 200e3

    shallow_then_deep = one_pole(frequency, corner=10e6) / resonance(frequency, 200e3, 0.2) / resonance(frequency, 2e6, 1.0)
    result = figures.transimpedance(frequency, shallow_then_deep)
    assert 1e6 < result["bw_khz"] * 1e3 < 2e6

    frequency = np.logspace(1, 9, 801)
    for low, high in ((0.5, 1.0), (1.0, 0.5)):
        peaked = one_pole(frequency, corner=100e6) * resonance(frequency, 30e3, low) * resonance(frequency, 3e6, high)
        at_1k = one_pole(1e3, corner=100e6) * (1 + low * 1 / 30**2) * (1 + high * 1 / 3000**2)
        result = figures.transimpedance(frequency, peaked)
        assert result["peaking_db"] == pytest.approx(20 * math.log10(1.5 * 200e3 / abs(at_1k)), abs=0.01)


def test_transimpedance_failures():
    frequency = np.logspace(1, 5, 41)
    with pytest.raises(MeasureError, match="never falls"):
        figures.transimpedance(frequency, one_pole(frequency, corner=10e6))
    with pytest.raises(MeasureError, match="outside the sweep"):
        figures.transimpedance(frequency[21:], one_pole(frequency[21:]))


def test_tia_ac_post_on_ngspice(ngspice_runs):
    values = post("tia_ac", ngspice_runs)
    corner = 1 / (2 * math.pi * 200e3 * 3e-12)
    assert values["zt_kohm"] == pytest.approx(200, rel=0.01)
    assert values["bw_khz"] == pytest.approx(corner / 1e3, rel=0.01)
    assert values["peaking_db"] == pytest.approx(0, abs=0.01)


# noise

def test_flat_noise_band_edges_interpolated():
    # grid that holds neither band edge
    frequency = np.logspace(math.log10(13), math.log10(9e5), 13)
    density = np.full_like(frequency, 3e-13)
    result = figures.input_noise(frequency, density)
    assert result["in_rms_pa"] == pytest.approx(3e-13 * math.sqrt(1e5 - 100) * 1e12, rel=1e-9)
    assert result["in_density_fa_1k"] == pytest.approx(300, rel=1e-9)


def test_one_over_f_noise_is_integrated_exactly():
    frequency = np.logspace(math.log10(13), math.log10(9e5), 9)
    density = np.sqrt(1e-22 / frequency)
    power = figures.band_power(frequency, density, 100, 1e5)
    assert power / 1e-22 == pytest.approx(math.log(1000), rel=1e-9)
    result = figures.input_noise(frequency, density)
    assert result["in_density_fa_50k"] == pytest.approx(math.sqrt(1e-22 / 50e3) * 1e15, rel=1e-9)


def test_noise_failures():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match="not inside the sweep"):
        figures.input_noise(frequency, np.full_like(frequency, 1e-13))
    frequency = np.logspace(1, 6, 51)
    density = np.full_like(frequency, 1e-13)
    density[3] = -1e-13
    with pytest.raises(MeasureError, match="negative"):
        figures.input_noise(frequency, density)


def test_tia_noise_post_on_ngspice(ngspice_runs):
    values = post("tia_noise", ngspice_runs)

    def rms_pa(resistance):
        return math.sqrt(4 * BOLTZMANN * KELVIN_27C / resistance) * math.sqrt(1e5 - 100) * 1e12

    density = math.sqrt(4 * BOLTZMANN * KELVIN_27C / 100e3)
    assert values["worst_code"] == 0
    assert values["in_rms_pa"] == pytest.approx(rms_pa(100e3), rel=1e-3)
    assert values["in_density_fa_1k"] == pytest.approx(density * 1e15, rel=1e-3)
    assert values["in_density_fa_50k"] == pytest.approx(density * 1e15, rel=1e-3)
    assert values["in_rms_code32_pa"] == pytest.approx(rms_pa(200e3), rel=1e-3)
    assert values["in_rms_code63_pa"] == pytest.approx(rms_pa(400e3), rel=1e-3)


@pytest.mark.parametrize("order", [(0, 32, 63), (63, 32, 0)])
def test_noisiest_code_in_both_orders(order):
    totals = dict(zip(order, (120.0, 80.0, 100.0)))
    by_code = {code: {"in_rms_pa": total, "in_density_fa_1k": total / 10} for code, total in totals.items()}
    result = figures.noisiest_code(by_code)
    assert result["worst_code"] == order[0]
    assert result["in_rms_pa"] == 120.0
    assert result["in_density_fa_1k"] == 12.0
    assert result[f"in_rms_code{order[1]}_pa"] == 80.0
    with pytest.raises(MeasureError, match="no trim code"):
        figures.noisiest_code({})


def test_tia_noise_post_needs_every_code(ngspice_runs, tmp_path):
    for code in (32, 63):
        shutil.copy(ngspice_runs / f"tia_noise_code{code}.raw", tmp_path)
    assert_fails("tia_noise", tmp_path, "tia_noise_code0.raw")


# loop gain

def bilateral_loop_gain(frequency, deck):
    """Loop gain of the loop deck from its admittances seen by the probe."""
    line = next(line for line in deck.read_text().splitlines() if line.startswith(".param"))
    p = {name: spice_number(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}
    s = 2j * math.pi * frequency

    forward = p["gm1"] * p["r1"] / (1 + s * p["r1"] * p["c1"]) * p["a2"]
    output = 1 / p["ro"] + 1 / p["rf"] + 1 / p["rb"] + s * p["co"]
    # x is fbc, y is fbs, currents into the network
    y_xx = (1 - 1 / (p["rf"] * output)) / p["rf"]
    y_xy = (forward / p["ro"] - 1 / p["rb"]) / (p["rf"] * output)
    y_yx = -1 / (p["rb"] * p["rf"] * output)
    y_yy = 1 / p["rin"] + s * p["cin"] + (1 - (1 / p["rb"] - forward / p["ro"]) / output) / p["rb"]
    return (y_xy - y_yx) / (y_xx + y_yy + 2 * y_yx)


def bisect(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def test_tian_probe_matches_analytic_loop(ngspice_runs):
    deck = CASES / "measure_loop_bilateral.cir"

    def gain(f):
        return bilateral_loop_gain(np.array([f]), deck)[0]

    unity = bisect(lambda f: abs(gain(f)) - 1, 1e3, 1e8)
    sweep = np.logspace(1, math.log10(unity), 4000)
    phase = np.degrees(np.unwrap(np.angle(bilateral_loop_gain(sweep, deck))))
    margin = 180 + phase[-1]
    inverted = bisect(lambda f: math.degrees(np.angle(-gain(f))), unity, 1e8)
    gain_margin = -20 * math.log10(abs(gain(inverted)))

    values = post("tia_loop", ngspice_runs)
    assert values["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert values["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert values["gm_db"] == pytest.approx(gain_margin, abs=0.2)

    # the voltage ratio alone misses the loading and the bypass, by far more than the tolerance
    voltage_run = rawfile.read(ngspice_runs / "tia_loop_v.raw")[0]
    voltage_only = -voltage_run.vector("v(fbc)") / voltage_run.vector("v(fbs)")
    assert abs(figures.loop_margins(voltage_run.vector("frequency"), voltage_only)["pm_deg"] - margin) > 10


@pytest.mark.parametrize("old, new", [
    ("vprobe fbc fbs", "vprobe fbs fbc"),
    ("iprobe 0 fbc", "iprobe 0 fbs"),
])
def test_miswired_probe_is_rejected(tmp_path, old, new):
    deck = (CASES / "measure_loop_bilateral.cir").read_text()
    assert old in deck
    (tmp_path / "miswired.cir").write_text(deck.replace(old, new))
    run_deck(tmp_path / "miswired.cir", tmp_path)
    assert_fails("tia_loop", tmp_path, "not near 0")


def test_tian_formula_on_ideal_break_points():
    gain = np.array([100.0, 10 - 20j, 0.3 - 0.1j])

    # voltage source driving a high-impedance input, where T is the voltage ratio
    fbs = -1 / (1 + gain)
    assert np.allclose(figures.tian_loop_gain(fbs + 1, fbs, np.zeros(3)), gain, rtol=1e-12)

    # current source driving a virtual ground, where T is the current ratio
    assert np.allclose(figures.tian_loop_gain(np.ones(3), np.zeros(3), 1 / (1 + gain)), gain, rtol=1e-12)


def three_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole) ** 3


def test_margins_of_three_pole_loop():
    frequency = np.logspace(2, 8, 601)
    result = figures.loop_margins(frequency, three_pole(frequency, 4.0, 1e5))
    unity = math.sqrt(4 ** (2 / 3) - 1)
    assert result["ugf_mhz"] == pytest.approx(unity * 0.1, rel=1e-3)
    assert result["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(unity)), abs=0.1)
    assert result["gm_db"] == pytest.approx(20 * math.log10(8 / 4), abs=0.01)

    single = figures.loop_margins(frequency, 100 / (1 + 1j * frequency / 1e3))
    assert single["gm_db"] == figures.NO_PHASE_CROSSING_DB
    assert single["pm_deg"] == pytest.approx(90.6, abs=0.1)


@pytest.mark.parametrize("first_phase, second_phase", [(-100, -150), (-150, -100)])
def test_phase_margin_is_worst_unity_crossing(first_phase, second_phase):
    frequency = np.logspace(0, 8, 801)
    decade = np.log10(frequency)
    # |T| falls through 1 at 1 kHz, rises again, and falls through 1 at 1 MHz
    decibels = np.interp(decade, [0, 2, 4, 5, 7, 8], [40, 20, -20, 20, -20, -40])
    phase = np.interp(decade, [0, 1, 3, 4, 5, 6, 8], [0, 0, first_phase, first_phase, second_phase, second_phase, -170])
    loop_gain = 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))
    result = figures.loop_margins(frequency, loop_gain)
    assert result["ugf_mhz"] == pytest.approx(1e-3, rel=1e-6)
    assert result["pm_deg"] == pytest.approx(180 + min(first_phase, second_phase), abs=1e-6)


@pytest.mark.parametrize("crossing_phase, margin", [(198.0, 18.0), (-198.0, 18.0), (-120.0, 60.0)])
def test_phase_margin_measured_from_minus_one(crossing_phase, margin):
    # a phase that climbs past +180 degrees, as a right-half-plane pole gives,
    # must not read as a margin above 180
    frequency = np.logspace(0, 8, 801)
    decade = np.log10(frequency)
    decibels = np.interp(decade, [0, 8], [40, -40])
    phase = np.interp(decade, [0, 2, 4, 8], [0, 0, crossing_phase, crossing_phase])
    loop_gain = 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))
    assert figures.loop_margins(frequency, loop_gain)["pm_deg"] == pytest.approx(margin, abs=1e-6)


def test_margin_failures():
    frequency = np.logspace(2, 8, 601)
    with pytest.raises(MeasureError, match="below 1 at the lowest"):
        figures.loop_margins(frequency, three_pole(frequency, 0.5, 1e5))
    with pytest.raises(MeasureError, match="never falls through 1"):
        figures.loop_margins(frequency, three_pole(frequency, 100, 1e9))
    with pytest.raises(MeasureError, match="not near 0"):
        figures.loop_margins(frequency, -three_pole(frequency, 4.0, 1e5))


# whole circuit

def system_signals(offset=0.4e-3, pulse=1e-6, supply=-100e-6, code=45, trim_step=0.8e-3):
    # denser steps at the edges, as a transient run takes them
    time = np.unique(np.concatenate((np.linspace(0, 700e-6, 141), np.linspace(499e-6, 502e-6, 301),
                                     np.linspace(599e-6, 602e-6, 301), np.linspace(9e-6, 11e-6, 21),
                                     np.linspace(309e-6, 311e-6, 21), np.linspace(639e-6, 641e-6, 21))))

    def step(at, high=1.8):
        return np.interp(time, [0, at, at + 10e-9, 1], [0, 0, high, high])

    photocurrent = step(500e-6, pulse) - step(600e-6, pulse)
    probe = step(640e-6)
    direction = -1 if code == 63 else 1
    return time, {
        "en": step(10e-6),
        "done": step(310e-6),
        "vref": np.full_like(time, 0.9),
        "out": 0.9 + offset + 200e3 * photocurrent + direction * trim_step * probe / 1.8,
        "supply": np.full_like(time, supply),
        "ipd": photocurrent,
        "bits": [np.full_like(time, 1.8 * ((code >> bit) & 1)) for bit in range(6)],
        "probe": probe,
    }


def test_system_figures_from_arrays():
    time, signals = system_signals(offset=-0.3e-3, code=19)
    result = figures.system_figures(time, signals)
    assert result["cal_time_us"] == pytest.approx(300, abs=1e-6)
    assert result["vos_mv"] == pytest.approx(-0.3, rel=1e-9)
    assert result["vos_abs_mv"] == pytest.approx(0.3, rel=1e-9)
    assert result["zt_pulse_kohm"] == pytest.approx(200, rel=1e-4)
    assert result["idd_ua"] == pytest.approx(100, rel=1e-9)
    assert (result["code"], result["trim"]) == (19, -13)
    assert result["step_mv"] == pytest.approx(0.8, rel=1e-6)
    assert result["vos_steps"] == pytest.approx(0.375, rel=1e-6)


def test_offset_in_steps_of_the_final_code():
    # the probe steps down from the top code, so its step still counts as positive
    for code, trim_step in ((63, 0.5e-3), (0, 1.2e-3), (19, 0.9e-3)):
        time, signals = system_signals(offset=0.3e-3, code=code, trim_step=trim_step)
        result = figures.system_figures(time, signals)
        assert result["step_mv"] == pytest.approx(trim_step * 1e3, rel=1e-6)
        assert result["vos_steps"] == pytest.approx(0.3e-3 / trim_step, rel=1e-6)

    time, signals = system_signals(trim_step=-0.8e-3)
    result = figures.system_figures(time, signals)
    assert result["step_mv"] == pytest.approx(-0.8, rel=1e-6)
    assert "vos_steps" not in result
    assert result["vos_abs_mv"] == pytest.approx(0.4, rel=1e-6)

    time, signals = system_signals()
    signals["probe"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="probe never rises"):
        figures.system_figures(time, signals)


def test_done_rise_is_taken_after_enable():
    time, signals = system_signals()
    # a glitch on done before en rises must not start the count
    signals["done"] = np.maximum(signals["done"], np.interp(time, [0, 3e-6, 3.01e-6, 5e-6, 5.01e-6, 1],
                                                            [0, 0, 1.8, 1.8, 0, 0]))
    assert figures.system_figures(time, signals)["cal_time_us"] == pytest.approx(300, abs=1e-6)


def test_time_mean_weights_by_time():
    time = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 4.0])
    values = np.array([0.0, 0.0, 10.0, 10.0, 0.0, 0.0])
    assert figures.time_mean(time, values, 0.0, 4.0, "test") == pytest.approx(2.0 / 4.0)
    assert figures.time_mean(time, values, 0.5, 1.15, "test") == pytest.approx(1.0 / 0.65)
    with pytest.raises(MeasureError, match="holds no samples"):
        figures.time_mean(time, values, 1.31, 3.9, "test")


@pytest.mark.parametrize("change, message", [
    ("en low", "en never rises"),
    ("done low", "done never rises"),
    ("no pulse", "no photocurrent pulse"),
    ("negative pulse", "pulse is negative"),
    ("sinking supply", "supply current comes out negative"),
    ("inverted output", "transimpedance comes out negative"),
    ("late done", "pre-pulse window"),
])
def test_system_failures(change, message):
    time, signals = system_signals()
    if change == "en low":
        signals["en"] = np.zeros_like(time)
    elif change == "done low":
        signals["done"] = np.zeros_like(time)
    elif change == "no pulse":
        signals["ipd"] = np.zeros_like(time)
    elif change == "negative pulse":
        signals["ipd"] = -signals["ipd"]
    elif change == "sinking supply":
        signals["supply"] = -signals["supply"]
    elif change == "inverted output":
        signals["out"] = 1.8 - signals["out"]
    elif change == "late done":
        signals["done"] = np.interp(time, [0, 460e-6, 460.01e-6, 1], [0, 0, 1.8, 1.8])
    with pytest.raises(MeasureError, match=message):
        figures.system_figures(time, signals)


def test_system_post_on_ngspice(ngspice_runs):
    values = post("system", ngspice_runs)
    assert values["cal_time_us"] == pytest.approx(300, abs=0.01)
    assert values["vos_mv"] == pytest.approx(0.4, abs=1e-3)
    assert values["vos_abs_mv"] == pytest.approx(0.4, abs=1e-3)
    assert values["zt_pulse_kohm"] == pytest.approx(200, rel=1e-3)
    assert values["idd_ua"] == pytest.approx(100, rel=1e-3)
    assert (values["code"], values["trim"]) == (45, 13)
    assert values["step_mv"] == pytest.approx(0.8, rel=1e-3)
    assert values["vos_steps"] == pytest.approx(0.5, rel=1e-3)


def test_plot_system_writes_png(ngspice_runs, tmp_path):
    picture = tmp_path / "system.png"
    code, stdout, stderr = run_module("measure.plot_system", str(ngspice_runs / "system.raw"), str(picture))
    assert code == 0, stderr
    header = picture.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (800, 600)

    code, stdout, stderr = run_module("measure.plot_system", str(tmp_path / "none.raw"), str(picture))
    assert code != 0 and len(stderr.splitlines()) == 1


# command line

def test_post_needs_a_run_folder(ngspice_runs):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    code, stdout, stderr = run_module("measure.post", "tia_ac", env=environment)
    assert code != 0 and stdout == "" and "SIGNOFF_DIR" in stderr
    assert len(stderr.splitlines()) == 1

    environment["SIGNOFF_DIR"] = str(ngspice_runs)
    code, stdout, stderr = run_module("measure.post", "tia_ac", env=environment)
    assert code == 0 and stdout.startswith("zt_kohm = ")


def test_post_fails_on_missing_files_and_unknown_bench(tmp_path):
    for bench in ("tia_ac", "tia_noise", "tia_loop", "system", "standby"):
        assert_fails(bench, tmp_path, "raw file not found")
    code, stdout, stderr = run_module("measure.post", "unknown_bench", "--dir", str(tmp_path))
    assert code != 0 and stdout == "" and len(stderr.splitlines()) == 1


# standby and wake

def standby_signals(settle_tau=3e-6, kick=5e-3, before=0.3e-3, after=0.5e-3, second_gain=201e3):
    time = np.unique(np.concatenate((np.linspace(0, 700e-6, 1401), np.linspace(520e-6, 600e-6, 1601))))

    def step(at, high=1.8):
        return np.interp(time, [0, at, at + 10e-9, 1], [0, 0, high, high])

    first = step(350e-6, 1e-6) - step(400e-6, 1e-6)
    second = step(620e-6, 1e-6) - step(670e-6, 1e-6)
    awake = time >= 520e-6
    out = np.where(awake, 0.9 + after, 0.9 + before) + 200e3 * first + second_gain * second
    out = out + np.where(awake, kick * np.exp(-(time - 520e-6) / settle_tau), 0)
    on = step(20e-6) - step(420e-6) + step(520e-6)
    supply = np.where((time > 420e-6) & (time < 520e-6), -0.5e-6, -100e-6)
    return time, {
        "en": step(10e-6),
        "on": on,
        "done": step(300e-6) - step(420e-6) + step(540e-6),
        "out": out,
        "vref": np.full_like(time, 0.9),
        "supply": supply,
        "ipd": first + second,
    }


def test_standby_figures_from_arrays():
    time, signals = standby_signals()
    result = figures.standby_figures(time, signals)
    assert result["done_delay_us"] == pytest.approx(20, abs=0.01)
    assert result["out_settle_us"] == pytest.approx(3 * math.log(5), abs=0.06)
    assert result["wake_time_us"] == pytest.approx(20, abs=0.01)
    assert result["standby_ua"] == pytest.approx(0.5, rel=1e-6)
    assert result["vos_before_mv"] == pytest.approx(0.3, rel=1e-6)
    assert result["vos_after_mv"] == pytest.approx(0.5, rel=1e-4)
    assert result["wake_shift_mv"] == pytest.approx(0.2, rel=1e-3)
    assert result["zt_before_kohm"] == pytest.approx(200, rel=1e-4)
    assert result["zt_after_kohm"] == pytest.approx(201, rel=1e-4)
    assert result["zt_change_pct"] == pytest.approx(0.5, rel=1e-3)


def test_wake_time_is_the_later_of_done_and_settling():
    # settling slower than done, then done slower than settling
    tau = 20e-6
    time, signals = standby_signals(settle_tau=tau)
    result = figures.standby_figures(time, signals)
    # the settled level is the mean of the after-wake window, 75 to 95 us after wake
    tail = 5e-3 * tau / 20e-6 * (math.exp(-75e-6 / tau) - math.exp(-95e-6 / tau))
    assert result["wake_time_us"] == pytest.approx(tau * 1e6 * math.log(5e-3 / (1e-3 + tail)), abs=0.06)
    assert result["wake_time_us"] == pytest.approx(result["out_settle_us"])

    time, signals = standby_signals(settle_tau=2e-6)
    result = figures.standby_figures(time, signals)
    assert result["out_settle_us"] == pytest.approx(2 * math.log(5), abs=0.06)
    assert result["wake_time_us"] == pytest.approx(20, abs=0.01)

    # a lower gain after wake counts as much as a higher one
    time, signals = standby_signals(second_gain=199e3)
    assert figures.standby_figures(time, signals)["zt_change_pct"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("change, message", [
    ("never sleeps", "on never falls"),
    ("never wakes", "on never rises"),
    ("never settles", "not settled"),
    ("no second pulse", "no photocurrent pulse"),
])
def test_standby_failures(change, message):
    time, signals = standby_signals()
    if change == "never sleeps":
        signals["on"] = np.interp(time, [0, 20e-6, 20.01e-6, 1], [0, 0, 1.8, 1.8])
    elif change == "never wakes":
        signals["on"] = np.interp(time, [0, 20e-6, 20.01e-6, 420e-6, 420.01e-6, 1], [0, 0, 1.8, 1.8, 0, 0])
    elif change == "never settles":
        signals["out"] = signals["out"] + np.where(time > 520e-6, 3e-3 * np.sin(time * 2e6), 0)
    elif change == "no second pulse":
        signals["ipd"] = np.where(time > 500e-6, 0, signals["ipd"])
    with pytest.raises(MeasureError, match=message):
        figures.standby_figures(time, signals)
