# ------------------------------------------------------------------------------
# test_noise.py : slicer noise, noise check and jitter extractors
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from coeffshift import noise  # noqa: E402
from coeffshift.noise import NoiseError  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 1.8


def white(density, top=1e13, f_low=1e5, points=181):
    """Frequencies and a flat one-sided power density."""
    frequency = np.logspace(math.log10(f_low), math.log10(top), points)
    return frequency, np.full(points, density)


def write_wrdata(path, t, *waves):
    columns = []
    for wave in waves:
        columns += [t, wave]
    np.savetxt(path, np.column_stack(columns))


def ramp(t, start, length, low, high):
    """Linear edge from low to high over [start, start + length]."""
    return low + (high - low) * np.clip((t - start) / length, 0.0, 1.0)


# ------------------------------------------------------------------------------
# Band integrals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("window", [20 * PS, 50 * PS])
def test_white_noise_over_a_window_gives_density_over_twice_the_window(window):
    frequency, power = white(4e-20)
    assert noise.band_power(frequency, power, window) == \
        pytest.approx(4e-20 / (2 * window), rel=5e-3)


def test_doubling_the_window_halves_white_noise_power():
    frequency, power = white(1e-18)
    short = noise.band_power(frequency, power, 25 * PS)
    long = noise.band_power(frequency, power, 50 * PS)
    assert short / long == pytest.approx(2.0, rel=1e-2)


def test_flicker_noise_counts_one_share_a_decade_from_f_low():
    # density k / f: within the window's flat band each decade adds k ln 10
    frequency = np.logspace(5, 13, 161)
    power = 1e-12 / frequency
    low_edge = noise.band_power(frequency, power, 1 * PS, f_low=1e6)
    higher = noise.band_power(frequency, power, 1 * PS, f_low=1e7)
    assert low_edge - higher == pytest.approx(1e-12 * math.log(10), rel=1e-3)


@pytest.mark.parametrize("frequency, power, window", [
    (np.logspace(7, 13, 50), np.full(50, 1e-20), 50 * PS),     # starts above f_low
    (np.logspace(5, 11, 50), np.full(50, 1e-20), 50 * PS),     # stops below 10/T
    (np.logspace(5, 13, 50), np.full(50, -1e-20), 50 * PS),    # negative density
    (np.logspace(5, 13, 50), np.full(50, 1e-20), 0.0),         # no window
    (np.logspace(5, 13, 3), np.full(3, 1e-20), 50 * PS),       # too few points
])
def test_band_power_refuses_unusable_spectra(frequency, power, window):
    with pytest.raises(NoiseError):
        noise.band_power(frequency, power, window)


def test_read_spectrum_squares_the_density(tmp_path):
    frequency, _ = white(1.0, points=11)
    path = tmp_path / "onoise.dat"
    np.savetxt(path, np.column_stack((frequency, np.full(11, 3e-9))))
    read_frequency, power = noise.read_spectrum(path)
    assert read_frequency == pytest.approx(frequency)
    assert power == pytest.approx(np.full(11, 9e-18))


@pytest.mark.parametrize("text", ["", "1e6 1e-9\n", "1e6 1e-9\n1e5 1e-9\n", "1e6 x\n2e6 1e-9\n",
                                  "1e6 0\n2e6 1e-9\n"])
def test_read_spectrum_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "onoise.dat"
    path.write_text(text)
    with pytest.raises(noise.MeasurementError):
        noise.read_spectrum(path)


def test_read_spectrum_refuses_a_missing_file(tmp_path):
    with pytest.raises(noise.MeasurementError):
        noise.read_spectrum(tmp_path / "none.dat")


# ------------------------------------------------------------------------------
# Slicer window and input-referred noise
# ------------------------------------------------------------------------------

def slicer_waves(clock_mid, drop_time):
    """Clock rising through VDD / 2 at clock_mid, outputs through 0.75 VDD at drop_time."""
    t = np.linspace(0, 2 * NS, 20001)
    clock = ramp(t, clock_mid - 30 * PS, 60 * PS, 0, VDD)
    # outputs fall from VDD to 0 over 200 ps, through 0.75 VDD a quarter in
    outn = ramp(t, drop_time - 50 * PS, 200 * PS, VDD, 0)
    outp = ramp(t, drop_time - 50 * PS, 200 * PS, VDD, 0.2)
    return t, clock, outn, outp


def test_integration_window_runs_from_clock_crossing_to_output_drop():
    t, clock, outn, outp = slicer_waves(1.5 * NS, 1.56 * NS)
    start, end = noise.integration_window(t, clock, outn, outp, VDD, 1.0 * NS)
    assert start == pytest.approx(1.5 * NS, abs=0.2 * PS)
    # the common mode of outputs ending at 0 and 0.2 V reaches 0.75 VDD a bit later
    drop = 1.56 * NS - 50 * PS + 200 * PS * (0.25 * VDD) / (VDD - 0.1)
    assert end == pytest.approx(drop, abs=0.2 * PS)


def test_integration_window_reads_the_edge_after_the_given_time():
    t, clock, outn, outp = slicer_waves(0.5 * NS, 0.56 * NS)
    with pytest.raises(NoiseError):
        noise.integration_window(t, clock, outn, outp, VDD, 1.0 * NS)


def test_integration_window_needs_the_outputs_to_fall():
    t, clock, outn, outp = slicer_waves(1.5 * NS, 1.56 * NS)
    with pytest.raises(NoiseError):
        noise.integration_window(t, clock, np.full_like(t, VDD), np.full_like(t, VDD), VDD,
                                 1.0 * NS)


def test_frozen_instants_split_the_window_evenly():
    instants, step = noise.frozen_instants(100 * PS, 160 * PS, 3)
    assert step == pytest.approx(20 * PS)
    assert instants == pytest.approx([110 * PS, 130 * PS, 150 * PS])


def test_slicer_sigma_of_white_noise_and_a_steady_gain():
    # sqrt(S / 2T) / gm: 1e-22 A^2/Hz, 50 ps, 4 mS give 0.25 mV
    frequency, power = white(1e-22)
    window = 50 * PS
    _, step = noise.frozen_instants(0, window, 1)
    sigma = noise.slicer_sigma([(frequency, power)], [4e-3], [step], window)
    assert sigma == pytest.approx(math.sqrt(1e-22 / (2 * window)) / 4e-3, rel=5e-3)
    assert sigma == pytest.approx(0.25e-3, rel=5e-3)


def test_slicer_sigma_weights_each_instant_by_its_gain_and_noise():
    frequency, _ = white(1.0)
    window = 60 * PS
    steps = [20 * PS] * 3
    powers = [1e-22, 4e-22, 1e-22]
    gains = [1e-3, 5e-3, 3e-3]
    spectra = [(frequency, np.full(frequency.size, p)) for p in powers]
    sigma = noise.slicer_sigma(spectra, gains, steps, window)
    charge = window * sum(step * p / (2 * window) for step, p in zip(steps, powers))
    expected = math.sqrt(charge) / sum(g * step for g, step in zip(gains, steps))
    assert sigma == pytest.approx(expected, rel=5e-3)
    # four times the noise power doubles the rms, twice the gain halves it
    four = [(f, 4 * p) for f, p in spectra]
    assert noise.slicer_sigma(four, gains, steps, window) == pytest.approx(2 * sigma, rel=1e-6)
    assert noise.slicer_sigma(spectra, [2 * g for g in gains], steps, window) == \
        pytest.approx(sigma / 2, rel=1e-6)


@pytest.mark.parametrize("gains, steps", [([1e-3], [20 * PS, 20 * PS]), ([0.0], [50 * PS]),
                                           ([1e-3], [30 * PS])])
def test_slicer_sigma_refuses_mismatched_inputs(gains, steps):
    frequency, power = white(1e-22)
    with pytest.raises(NoiseError):
        noise.slicer_sigma([(frequency, power)] * len(steps), gains, steps, 50 * PS)


# ------------------------------------------------------------------------------
# Check plans and fits
# ------------------------------------------------------------------------------

def test_noise_levels_have_exact_group_rms_and_alternate_slicers():
    levels, values, groups = noise.noise_levels((-2e-3, 1e-3), 0.5e-3, 8, seed=3)
    count = len(noise.NOISE_LEVELS)
    assert levels.size == 2 * count * 8
    slicers = groups // count
    assert np.all(slicers[0::2] == 0) and np.all(slicers[1::2] == 1)
    for group in np.unique(groups):
        chosen = values[groups == group]
        assert chosen.mean() == pytest.approx(0.0, abs=1e-15)
        assert chosen.std(ddof=1) == pytest.approx(0.5e-3, rel=1e-9)
    again = noise.noise_levels((-2e-3, 1e-3), 0.5e-3, 8, seed=3)
    assert np.array_equal(again[1], values)


def test_write_plan_scales_pad_levels_by_the_divider(tmp_path):
    levels = np.array([1e-3, -2e-3])
    values = np.array([0.5e-3, 0.0])
    stop = noise.write_plan(tmp_path / "stim.spice", tmp_path / "plan.txt", levels, values,
                            np.array([0, 1]), 0.5)
    plan = noise.read_plan(tmp_path / "plan.txt")
    assert [row[1] for row in plan] == ["even", "odd"]
    assert plan[1][2] - plan[0][2] == pytest.approx(noise.CLOCK_PERIOD_S / 2)
    text = (tmp_path / "stim.spice").read_text()
    # (1 mV + 0.5 mV) / 0.5 at the source
    assert "3.000000e-03" in text and "-4.000000e-03" in text
    assert stop > plan[-1][2]


def test_read_plan_refuses_garbled_lines(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text("0 even 1e-9 0 0.001 0\n2 odd 1.5e-9 1 0.001 0\n")
    with pytest.raises(NoiseError):
        noise.read_plan(path)
    path.write_text("0 left 1e-9 0 0.001 0\n")
    with pytest.raises(NoiseError):
        noise.read_plan(path)
    with pytest.raises(NoiseError):
        noise.read_plan(tmp_path / "none.txt")


def test_flip_point_is_midway_between_the_last_zero_and_first_one():
    pads = np.array([3.0, -1.0, 1.0, 0.0, 2.0]) * 1e-3
    ones = pads > 0.4e-3
    assert noise.flip_point(pads, ones) == pytest.approx(0.5e-3)


@pytest.mark.parametrize("ones", [[0, 0, 0, 0], [1, 1, 1, 1], [0, 1, 0, 1]])
def test_flip_point_refuses_ramps_without_one_clean_flip(ones):
    with pytest.raises(NoiseError):
        noise.flip_point(np.arange(4) * 1e-3, np.array(ones, dtype=bool))


def seeded_decisions(sigma, mus, count=600, seed=5):
    """Decisions of slicers with Gaussian noise at levels about their own mu."""
    rng = np.random.default_rng(seed)
    levels, ones, slicers = [], [], []
    for slicer, mu in enumerate(mus):
        for level in noise.NOISE_LEVELS:
            x = mu + level * sigma
            draws = x + sigma * rng.standard_normal(count)
            levels += [x] * count
            ones += list(draws > mu)
            slicers += [slicer] * count
    return np.array(levels), np.array(ones), np.array(slicers)


@pytest.mark.parametrize("sigma", [0.4e-3, 0.8e-3])
def test_probit_fit_recovers_sigma_and_each_offset(sigma):
    levels, ones, slicers = seeded_decisions(sigma, (-2e-3, 1e-3))
    mu, fitted, error = noise.probit_fit(levels, ones, slicers)
    assert fitted == pytest.approx(sigma, rel=0.05)
    assert mu == pytest.approx([-2e-3, 1e-3], abs=0.1 * sigma)
    assert 0 < error < 0.05


def test_probit_fit_error_shrinks_with_more_decisions():
    small = noise.probit_fit(*seeded_decisions(0.5e-3, (0.0, 0.0), count=40))[2]
    large = noise.probit_fit(*seeded_decisions(0.5e-3, (0.0, 0.0), count=640))[2]
    assert small / large == pytest.approx(4.0, rel=0.25)


def test_probit_fit_refuses_a_slicer_without_a_flip():
    levels, ones, slicers = seeded_decisions(0.5e-3, (0.0, 0.0), count=20)
    ones[slicers == 1] = True
    with pytest.raises(NoiseError):
        noise.probit_fit(levels, ones, slicers)


def test_best_threshold_counts_crossed_decisions():
    pads = np.array([7.0, 1.0, 4.0, 0.0, 6.0, 2.0, 5.0, 3.0])
    assert noise.best_threshold(pads, pads > 3.5) == (3.5, 0)
    ones = pads > 3.5
    ones[pads == 2.0] = True
    ones[pads == 6.0] = False
    assert noise.best_threshold(pads, ones)[1] == 2
    assert noise.best_threshold(-pads, ones)[1] == 4


def test_check_figures_compare_the_fit_with_the_applied_noise():
    sigma = 0.6e-3
    levels, values, groups = noise.noise_levels((-1e-3, 2e-3), sigma, 200, seed=7)
    flips = np.where(groups // len(noise.NOISE_LEVELS) == 0, -1e-3, 2e-3)
    reference = 1.55
    pads = reference + levels + values
    ones = levels + values > flips
    plan = [(index, "even" if index % 2 == 0 else "odd", 0.0, int(group), 0.0, 0.0)
            for index, group in enumerate(groups)]
    result = noise.check_figures(plan, ones, pads, reference)
    assert result["applied"] == pytest.approx(sigma, rel=1e-6)
    assert result["own"] == 0.0 and result["misses"] == 0
    assert result["ratio"] == pytest.approx(1.0, abs=3 * result["ratio_error"])
    assert result["draw_ratio"] == pytest.approx(result["ratio"], rel=1e-6)
    assert result["mu"] == pytest.approx([-1e-3, 2e-3], abs=0.15 * sigma)


def test_check_figures_own_spread_of_a_comparator_with_its_own_noise():
    # the comparator adds 0.3 mV of its own to 0.6 mV applied: the fit sees both
    sigma, own = 0.6e-3, 0.3e-3
    levels, values, groups = noise.noise_levels((0.0, 0.0), sigma, 400, seed=11)
    rng = np.random.default_rng(12)
    ones = levels + values + own * rng.standard_normal(levels.size) > 0
    plan = [(index, "even" if index % 2 == 0 else "odd", 0.0, int(group), 0.0, 0.0)
            for index, group in enumerate(groups)]
    result = noise.check_figures(plan, ones, levels + values, 0.0)
    assert result["own"] == pytest.approx(own, rel=0.2)
    assert result["sigma"] == pytest.approx(math.hypot(sigma, own), rel=0.1)
    assert result["ratio"] == pytest.approx(1.0, abs=0.1)
    assert result["draw_ratio"] == pytest.approx(1.0, abs=0.1)
    assert result["misses"] > 0


def test_probit_fit_moves_means_that_start_at_zero():
    # nominal levels carry rounding about zero, the flips lie half a sigma up
    levels, values, groups = noise.noise_levels((0.0, 0.0), 1.0, 16, seed=1)
    ones = levels + values > 0.5
    mu, _, _ = noise.probit_fit(levels + 1e-16, ones, groups // len(noise.NOISE_LEVELS))
    assert mu == pytest.approx([0.5, 0.5], abs=0.35)


# ------------------------------------------------------------------------------
# Decisions of a check run
# ------------------------------------------------------------------------------

def check_run(tmp_path, decided):
    """Two plan rows and clocks, latches and pad of a run that decides `decided`."""
    plan_path = tmp_path / "plan.txt"
    first = noise.change_time(0)
    plan_path.write_text(f"0 even {first:.6e} 0 0.001 0\n"
                         f"1 odd {first + 0.5 * NS:.6e} 1 -0.001 0\n")
    t = np.linspace(0, first + 2 * NS, 40001)
    even_edge = first + 0.25 * NS
    odd_edge = first + 0.75 * NS
    clock_even = ramp(t, even_edge - 30 * PS, 60 * PS, 0, VDD)
    clock_odd = ramp(t, odd_edge - 30 * PS, 60 * PS, 0, VDD)
    out_even = ramp(t, even_edge + 100 * PS, 50 * PS, 0, VDD * decided[0])
    out_odd = ramp(t, odd_edge + 100 * PS, 50 * PS, 0, VDD * decided[1])
    pad = 1.55 + ramp(t, first, 40 * PS, 0, 1e-3) + ramp(t, first + 0.5 * NS, 40 * PS, 0, -2e-3)
    return t, clock_even, clock_odd, out_even, out_odd, pad, noise.read_plan(plan_path)


@pytest.mark.parametrize("decided", [(1, 0), (0, 1)])
def test_decisions_read_each_slicer_after_its_own_clock(tmp_path, decided):
    t, ce, co, oe, oo, pad, plan = check_run(tmp_path, decided)
    ones, pads = noise.decisions(t, {"even": ce, "odd": co}, {"even": oe, "odd": oo}, pad, plan,
                                 VDD)
    assert list(ones) == [bool(d) for d in decided]
    assert pads == pytest.approx([1.551, 1.549], abs=1e-9)


def test_decisions_refuse_an_undecided_latch(tmp_path):
    t, ce, co, oe, oo, pad, plan = check_run(tmp_path, (1, 0))
    oo = np.full_like(t, VDD / 2)
    with pytest.raises(NoiseError):
        noise.decisions(t, {"even": ce, "odd": co}, {"even": oe, "odd": oo}, pad, plan, VDD)


# ------------------------------------------------------------------------------
# Strobe path stages
# ------------------------------------------------------------------------------

def chain_file(tmp_path, text):
    path = tmp_path / "chain.txt"
    path.write_text(text)
    return path


def test_chain_edges_follow_the_edge_back_stage_by_stage(tmp_path):
    chain = noise.read_chain(chain_file(tmp_path, "front linear fall a-b -\n"
                                                  "inv switching rise y a,b\n"))
    t = np.linspace(0, 4 * NS, 40001)
    # a - b falls through 0 at 1.1, 2.1 and 3.1 ns over 100 ps ramps; y rises 60 ps later
    a = np.zeros_like(t)
    y = np.zeros_like(t)
    for k in range(3):
        start = (1.05 + k) * NS
        a += ramp(t, start, 100 * PS, 0, -0.4) + ramp(t, start + 0.5 * NS, 100 * PS, 0, 0.4)
        y += ramp(t, start + 60 * PS, 80 * PS, 0, VDD) - \
            ramp(t, start + 0.56 * NS, 80 * PS, 0, VDD)
    a += 0.2
    b = np.zeros_like(t)
    rows = noise.chain_edges(t, {"a": a, "b": b, "y": y}, chain, 2.5 * NS)
    (name0, kind0, cross0, window0, slope0, volts0), (name1, _, cross1, window1, slope1, _) = rows
    assert (name0, kind0, name1) == ("front", "linear", "inv")
    assert cross0 == pytest.approx(3.1 * NS, abs=0.2 * PS)
    assert cross1 == pytest.approx(3.15 * NS, abs=0.2 * PS)
    # 10 % to 50 % of a linear edge is 0.4 of its length
    assert window0 == pytest.approx(40 * PS, abs=0.2 * PS)
    assert window1 == pytest.approx(32 * PS, abs=0.2 * PS)
    assert slope0 == pytest.approx(-0.4 / (100 * PS), rel=1e-3)
    assert slope1 == pytest.approx(VDD / (80 * PS), rel=1e-3)
    assert volts0 == pytest.approx({"a": 0.0, "b": 0.0}, abs=1e-4)


def test_chain_edges_refuse_a_stage_that_never_switches(tmp_path):
    chain = noise.read_chain(chain_file(tmp_path, "inv switching rise y a\n"))
    t = np.linspace(0, 4 * NS, 4001)
    with pytest.raises(NoiseError):
        noise.chain_edges(t, {"a": np.zeros_like(t), "y": np.zeros_like(t)}, chain, 1 * NS)


@pytest.mark.parametrize("text", ["inv switching up y a\n", "inv digital rise y a\n",
                                  "inv switching rise y\n", ""])
def test_read_chain_refuses_bad_lines(tmp_path, text):
    with pytest.raises(NoiseError):
        noise.read_chain(chain_file(tmp_path, text))


def test_switching_stage_jitter_is_charge_noise_over_current():
    # sqrt(S T / 2) / I: 1e-23 A^2/Hz over 40 ps with 0.5 mA gives 28.3 fs
    spectrum = white(1e-23)
    jitter = noise.stage_jitter("switching", spectrum, 40 * PS, current=-0.5e-3)
    assert jitter == pytest.approx(math.sqrt(1e-23 * 40 * PS / 2) / 0.5e-3, rel=5e-3)
    assert noise.stage_jitter("switching", spectrum, 40 * PS, current=1e-3) == \
        pytest.approx(jitter / 2, rel=1e-9)


def test_linear_stage_jitter_is_averaged_voltage_noise_over_slope():
    spectrum = white(1e-16)
    jitter = noise.stage_jitter("linear", spectrum, 100 * PS, slope=-2e9)
    assert jitter == pytest.approx(math.sqrt(1e-16 / (2 * 100 * PS)) / 2e9, rel=5e-3)


@pytest.mark.parametrize("kind, slope, current", [("linear", 0.0, None),
                                                  ("switching", None, 0.0),
                                                  ("other", 1e9, 1e-3)])
def test_stage_jitter_refuses_missing_slope_or_current(kind, slope, current):
    with pytest.raises(NoiseError):
        noise.stage_jitter(kind, white(1e-20), 40 * PS, slope, current)


def test_points_round_trip(tmp_path):
    rows = [("front", "linear", 1e-9, 1e-10, -2e9, {"a": 1.4, "b": 1.3}),
            ("inv", "switching", 1.1e-9, 3e-11, 3e10, {"y": 0.9, "a": 0.1})]
    noise.write_points(tmp_path / "points.txt", rows)
    back = noise.read_points(tmp_path / "points.txt")
    assert back[1][0] == "inv" and back[1][5] == pytest.approx({"y": 0.9, "a": 0.1})
    assert back[0][4] == pytest.approx(-2e9)
    (tmp_path / "bad.txt").write_text("inv switching 1e-9 x 3e10 y=0.9\n")
    with pytest.raises(NoiseError):
        noise.read_points(tmp_path / "bad.txt")


def test_jitter_command_sums_stages_in_quadrature(tmp_path, capsys):
    rows = [("front", "linear", 1e-9, 100 * PS, -2e9, {"a": 1.4, "b": 1.4}),
            ("inv", "switching", 1.1e-9, 40 * PS, 3e10, {"y": 0.9, "a": 0.1})]
    noise.write_points(tmp_path / "points.txt", rows)
    frequency, _ = white(1.0)
    np.savetxt(tmp_path / "jitter_front.dat",
               np.column_stack((frequency, np.full(frequency.size, 1e-8))))
    # 1 kohm senses: 1e-23 A^2/Hz is 1e-17 V^2/Hz
    np.savetxt(tmp_path / "jitter_inv.dat",
               np.column_stack((frequency, np.full(frequency.size, math.sqrt(1e-17)))))
    (tmp_path / "frozen.log").write_text("current_inv = 5.0e-4\n")
    code = noise.main(["jitter", "--points", str(tmp_path / "points.txt"),
                       "--log", str(tmp_path / "frozen.log"),
                       "--prefix", str(tmp_path / "jitter_")])
    assert code == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    front = math.sqrt(1e-16 / (2 * 100 * PS)) / 2e9
    inv = math.sqrt(1e-23 * 40 * PS / 2) / 5e-4
    assert float(values["clock_jitter_ps"]) == pytest.approx(math.hypot(front, inv) * 1e12,
                                                             abs=1e-4)
    assert float(values["clock_jitter_receiver_ps"]) == pytest.approx(front * 1e12, abs=1e-4)


def test_jitter_command_fails_on_a_missing_current(tmp_path):
    rows = [("inv", "switching", 1.1e-9, 40 * PS, 3e10, {"y": 0.9})]
    noise.write_points(tmp_path / "points.txt", rows)
    frequency, _ = white(1.0)
    np.savetxt(tmp_path / "jitter_inv.dat",
               np.column_stack((frequency, np.full(frequency.size, 1e-9))))
    (tmp_path / "frozen.log").write_text("current_other = 5.0e-4\n")
    assert noise.main(["jitter", "--points", str(tmp_path / "points.txt"),
                       "--log", str(tmp_path / "frozen.log"),
                       "--prefix", str(tmp_path / "jitter_")]) == 2


# ------------------------------------------------------------------------------
# Commands on files
# ------------------------------------------------------------------------------

def test_window_and_slicer_commands_on_files(tmp_path, capsys):
    t, clock, outn, outp = slicer_waves(1.5 * NS, 1.56 * NS)
    nodes = {"dn": ramp(t, 1.5 * NS, 100 * PS, VDD, 0.2),
             "dp": ramp(t, 1.5 * NS, 100 * PS, VDD, 0.3)}
    write_wrdata(tmp_path / "window.dat", t, clock, nodes["dn"], nodes["dp"], outn, outp)
    assert noise.main(["window", "--data", str(tmp_path / "window.dat"), "--nodes", "dn", "dp",
                       "outn", "outp", "--vdd", str(VDD), "--after", "1e-9", "--points", "2",
                       "--out", str(tmp_path / "points.txt")]) == 0
    rows = np.loadtxt(tmp_path / "points.txt")
    assert rows.shape == (2, 6)
    window = rows[:, 1].sum()
    assert rows[0, 0] == pytest.approx(1.5 * NS + window / 4, abs=0.2 * PS)
    assert rows[0, 2] == pytest.approx(np.interp(rows[0, 0], t, nodes["dn"]), abs=2e-5)

    frequency, _ = white(1.0)
    spectra = []
    for index in range(2):
        path = tmp_path / f"frozen_{index}.dat"
        np.savetxt(path, np.column_stack((frequency, np.full(frequency.size, 1e-8))))
        spectra.append(str(path))
    capsys.readouterr()
    assert noise.main(["slicer", "--points", str(tmp_path / "points.txt"), "--spectra", *spectra,
                       "--gains", "4", "4", "--comparator-gain", "0.8"]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    gate = math.sqrt(1e-16 / (2 * window)) / 4
    assert float(values["slicer_noise_gate_mv"]) == pytest.approx(gate * 1e3, abs=1e-4)
    assert float(values["slicer_noise_mv"]) == pytest.approx(gate / 0.8 * 1e3, abs=1e-4)


def test_commands_fail_on_missing_files(tmp_path):
    assert noise.main(["window", "--data", str(tmp_path / "none.dat"), "--nodes", "outn", "outp",
                       "--vdd", "1.8", "--after", "0", "--out", str(tmp_path / "p.txt")]) == 2
    assert noise.main(["check", "--data", str(tmp_path / "none.dat"), "--plan",
                       str(tmp_path / "none.txt"), "--vdd", "1.8", "--reference", "1.5"]) == 2
    assert noise.main(["edges", "--data", str(tmp_path / "none.dat"), "--nodes", "a",
                       "--chain", str(tmp_path / "none.txt"), "--after", "0",
                       "--out", str(tmp_path / "p.txt")]) == 2
