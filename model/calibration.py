"""The detector's decision and the six-step search, over mismatch draws."""

import math

import numpy as np

BITS = 6
FREQUENCY = 2e6


class Table:
    """Phase of the allpass against its bias current, from the tabulated codes.

    Between tabulated codes every figure is interpolated in the logarithm of the bias
    current, in which the phase is smooth.
    """

    def __init__(self, bias, **figures):
        order = np.argsort(bias)
        self.log_bias = np.log(np.asarray(bias, dtype=float)[order])
        if np.any(np.diff(self.log_bias) <= 0):
            raise ValueError("the bias current does not rise with the code")
        self.figures = {name: np.asarray(value, dtype=float)[order] for name, value in figures.items()}

    def __call__(self, name, bias):
        return np.interp(np.log(bias), self.log_bias, self.figures[name])


def dac_current(code, base, bits):
    """I_B = base + the bit currents that the code turns on (arrays broadcast over draws)."""
    code = np.asarray(code)
    total = np.array(base, dtype=float) * np.ones(np.broadcast(code, base).shape)
    for bit in range(BITS):
        total = total + ((code >> bit) & 1) * np.asarray(bits)[..., bit]
    return total


def search(detected, threshold, sense=1, keep_when_high=None):
    """Six decisions, most significant bit first.

    detected(trial, previous) gives the phase that the detector sees at the strobe for
    each draw, and threshold(step) the phase at which it flips. sense is the sign of
    filt - ref against that phase: +1 with the XOR at 90 degrees, -1 with the XNOR at 60.
    The StrongARM is high when filt is above ref; the logic clears the trial bit on a high
    decision at 90 degrees and keeps it at 60, so keep_when_high follows the sense unless
    it is given.
    """
    if keep_when_high is None:
        keep_when_high = sense < 0
    first = 1 << (BITS - 1)
    code = np.zeros(np.shape(threshold(0)), dtype=int)
    previous = np.full_like(code, first)
    for step in range(BITS):
        weight = first >> step
        trial = code | weight
        high = sense * (detected(trial, previous) - threshold(step)) > 0
        keep = high if keep_when_high else ~high
        code = np.where(keep, trial, code)
        previous = trial
    return code


def chi_square_quantile(probability, freedom):
    """x with P(chi-square of `freedom` degrees <= x) = probability, by bisection."""
    def cumulative(x):
        # regularized lower incomplete gamma P(freedom/2, x/2) by its series
        a, half = freedom / 2, x / 2
        term = total = 1 / a
        for n in range(1, 500):
            term *= half / (a + n)
            total += term
        return total * math.exp(-half + a * math.log(half) - math.lgamma(a))

    low, high = 1e-9, 10.0 * freedom + 100
    for _ in range(200):
        middle = (low + high) / 2
        if cumulative(middle) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_bound(samples, confidence=0.9):
    """Upper confidence bound of each column's sigma, from the sample sigma and chi-square."""
    samples = np.atleast_2d(np.asarray(samples, dtype=float))
    if samples.shape[0] == 1:
        samples = samples.T
    count = samples.shape[0]
    if count < 3:
        raise ValueError("a mismatch figure needs at least three samples")
    freedom = count - 1
    return samples.std(axis=0, ddof=1) * math.sqrt(freedom / chi_square_quantile(1 - confidence, freedom))


def independent_draws(samples, count, generator, confidence=0.9):
    """Draws of each column on its own, about the sample mean, with sigma at its upper bound.

    Eight transistor samples fix a sigma only to within about 0.6 to 1.4 of its true value, and
    their covariance has too few ranks to draw from, so each figure is drawn independently with
    the sigma that the samples bound from above.
    """
    samples = np.atleast_2d(np.asarray(samples, dtype=float))
    if samples.shape[0] == 1:
        samples = samples.T
    sigma = sigma_bound(samples, confidence)
    return samples.mean(axis=0) + generator.standard_normal((count, samples.shape[1])) * sigma


def yield_pct(phases, low, high):
    phases = np.atleast_2d(phases)
    inside = np.all((phases >= low) & (phases <= high), axis=0)
    return 100 * float(np.mean(inside))
