# ------------------------------------------------------------------------------
# budget.py : figures of a trained lane
# ------------------------------------------------------------------------------
"""Margins, budget and estimates at the trained instant.

Every error rate here is an estimate under the stated Gaussian noise and
random jitter, never a measured rate.
"""

import math
from dataclasses import dataclass

import numpy as np

from . import eye
from .aperture import decision_margin
from .lane import TAIL_WEIGHT, LaneModel
from .measure import inner_vertical_margin
from .prbs import prbs7
from .pulse import TailedPulse
from .tail import TAPS as KERNEL_TAPS, amplitude_at
from .training import final_error, h1_error_lsb, settle_words

# The lane bench's sequence: warm-up, compared bits, drain
WARMUP_BITS = 32
COMPARED_BITS = 160
DRAIN_BITS = 40


def default_bits():
    return prbs7(WARMUP_BITS + COMPARED_BITS + DRAIN_BITS)


def sequence_margin(pulse, bits, instant, thr_after_one, thr_after_zero,
                    warmup=WARMUP_BITS, compared=COMPARED_BITS, comparator=None):
    """Noiseless inner margin over the even bits compared in a finite sequence.

    clk_even rises at `instant` after the start of every even bit n at the
    driver and there samples bit n + shift, the bit whose pulse dominates.
    With `comparator` ({"ep": Comparator, "en": ...}) the margin is taken
    on the comparators' kicked differential inputs, measured from each
    comparator's decision point, as the lane reads them.
    """
    bits = np.asarray(bits, dtype=np.uint8)
    shift, tau = pulse.cursor(instant)
    y = pulse.samples(bits, tau)
    sampled = np.arange(0, bits.size, 2) + shift
    sampled = sampled[(sampled >= max(warmup, 1)) & (sampled < min(warmup + compared, bits.size))]
    if sampled.size == 0:
        raise ValueError("no even bit lies in the compared stretch")
    if comparator is None:
        return inner_vertical_margin(y[sampled], bits[sampled], bits[sampled - 1],
                                     thr_after_one, thr_after_zero)
    after_one = comparator["ep"].kicked(y[sampled] - thr_after_one)
    after_zero = comparator["en"].kicked(y[sampled] - thr_after_zero)
    return decision_margin(after_one, after_zero, bits[sampled], bits[sampled - 1], comparator)


def margin_scan(pulse, strobe, thr_after_one, thr_after_zero):
    """Noiseless inner margins at every dly_code: PRBS7 pattern and peak distortion."""
    taus = np.array([pulse.cursor(rise + strobe.aperture)[1] for rise in strobe.clk_even_rise])
    return (eye.pattern_margin(pulse, taus, thr_after_one, thr_after_zero),
            eye.peak_distortion_margin(pulse, taus, thr_after_one, thr_after_zero))


@dataclass
class Figures:
    values: dict
    budget: dict
    thresholds: dict
    scan: dict


def evaluate(result, pulse, strobe, dac, offsets_v=None, bits=None, warmup=WARMUP_BITS,
             compared=COMPARED_BITS, noise_v=eye.NOISE_V, jitter_s=eye.JITTER_S,
             settle_lsb=2.0, comparator=None):
    """Figures of a training result: h1 settling, margins, budget and estimates.

    model_vmargin_mv is taken on the comparators' inputs when `comparator`
    is given, and model_vmargin_input_mv always on the undisturbed input.
    A result with a trained tail adds the same margins with the tail applied.
    """
    lane = LaneModel(pulse, dac, offsets_v)
    codes = result.codes
    registers = result.state.registers
    thr_one = lane.threshold("ep", codes["ep"])
    thr_zero = lane.threshold("en", codes["en"])
    tau = result.tau

    error = h1_error_lsb(result, pulse, dac)
    target = pulse.tap(tau, 1)
    bits = default_bits() if bits is None else bits
    vmargin = sequence_margin(pulse, bits, result.instant, thr_one, thr_zero, warmup, compared)
    seen = vmargin if comparator is None else sequence_margin(
        pulse, bits, result.instant, thr_one, thr_zero, warmup, compared, comparator)
    peak = float(eye.peak_distortion_margin(pulse, tau, thr_one, thr_zero)[0])
    width, rate = eye.timing_margin(pulse, tau, thr_one, thr_zero, noise_v, jitter_s)

    # Budget lines, each the margin it costs at the trained phase
    k, taps = pulse.taps(tau)
    cursor = float(taps[k == 0][0])
    others = float(np.abs(taps[(k != 0) & (k != 1)]).sum())
    h1_applied = 0.5 * (thr_one - thr_zero)
    vref_applied = 0.5 * (thr_one + thr_zero)
    code = result.dly_code
    rise = strobe.clk_even_rise
    neighbours = [abs(rise[c] - rise[code]) for c in (code - 1, code + 1) if 0 <= c < len(rise)]
    half_step = 0.5 * max(neighbours)
    edges = eye.peak_distortion_margin(pulse, np.array([tau - half_step, tau + half_step]),
                                       thr_one, thr_zero)
    budget = {
        "cursor less other ISI": cursor - others,
        "h1 error": -abs(target - h1_applied),
        "Vref error": -abs(vref_applied - pulse.mid),
        "inner margin, peak distortion": peak,
        "half a delay step": float(edges.min()) - peak,
    }

    one, zero = result.state.code("one"), result.state.code("zero")
    values = {
        "model_dly_code": code,
        "model_window_codes": result.scans[-1].window[1] - result.scans[-1].window[0] + 1,
        "model_sample_instant_ps": result.instant * 1e12,
        "model_sample_phase_ps": tau * 1e12,
        "model_h1_code": result.state.code("h1"),
        "model_h1_target_lsb": target / dac.lsb,
        "model_h1_settle_words": settle_words(error, settle_lsb),
        "model_h1_error_lsb": final_error(error, registers),
        "model_vref_code": result.state.code("vref"),
        "model_vref_error_mv": (vref_applied - pulse.mid) * 1e3,
        "model_dlev_mv": 0.5 * (one + zero) * dac.lsb * 1e3,
        "model_cursor_mv": cursor * 1e3,
        "model_vmargin_mv": seen * 1e3,
        "model_vmargin_input_mv": vmargin * 1e3,
        "model_vmargin_pd_mv": peak * 1e3,
        "model_timing_margin_ui": width,
        "model_ber_log10_estimate": max(math.log10(rate), -99.0) if rate > 0 else -99.0,
        "model_noise_mv": noise_v * 1e3,
        "model_jitter_ps": jitter_s * 1e12,
        "model_lsb_mv": dac.lsb * 1e3,
        "model_sum_rule_error_mv": pulse.sum_rule_error() * 1e3,
        "model_cal_failures": len(result.failed),
    }
    if result.tail_code is not None:
        values.update(tail_figures(result, pulse, bits, warmup, compared, comparator,
                                   thr_one, thr_zero))
    pattern, peak_scan = margin_scan(pulse, strobe, thr_one, thr_zero)
    scan = {"pattern": pattern, "peak_distortion": peak_scan}
    return Figures(values, budget, {"after_one_v": thr_one, "after_zero_v": thr_zero}, scan)


def tail_amplitude(result):
    """(A in V, r) of the trained codes from the tail table."""
    table = result.tail_table
    if table is None:
        raise ValueError("a trained tail code without a tail table")
    pole = result.pole_code
    if not 0 <= pole < len(table["r"]):
        raise ValueError(f"trained pole code {pole} is not in the tail table")
    return result.tail_code * table["lsb_v"][pole] * TAIL_WEIGHT, table["r"][pole]


def tail_figures(result, pulse, bits, warmup, compared, comparator, thr_one, thr_zero):
    """Tail codes, amplitude and the margins with the trained tail applied:
    every tap from h2 on less A r^(k-2)."""
    amplitude, r = tail_amplitude(result)
    tailed = TailedPulse.of(pulse, result.tau, amplitude, r)
    vmargin = sequence_margin(tailed, bits, result.instant, thr_one, thr_zero, warmup, compared)
    seen = vmargin if comparator is None else sequence_margin(
        tailed, bits, result.instant, thr_one, thr_zero, warmup, compared, comparator)
    peak = float(eye.peak_distortion_margin(tailed, result.tau, thr_one, thr_zero)[0])
    kernel = [pulse.tap(result.tau, k) for k in range(1, KERNEL_TAPS + 1)]
    return {
        "model_tail_code": result.tail_code,
        "model_pole_code": result.pole_code,
        "model_tail_pole": r,
        "model_tail_mv": amplitude * 1e3,
        "model_tail_fit_mv": amplitude_at(kernel, r) * 1e3,
        "model_vmargin_tail_mv": seen * 1e3,
        "model_vmargin_input_tail_mv": vmargin * 1e3,
        "model_vmargin_pd_tail_mv": peak * 1e3,
    }

