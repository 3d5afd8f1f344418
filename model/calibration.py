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


class Grid:
    """Figures of a cascaded section against its own bias current and that of the section before it.

    Each figure is interpolated bilinearly in the logarithms of both currents,
        f = (1 - u)(1 - v) f[i, j] + u (1 - v) f[i + 1, j] + (1 - u) v f[i, j + 1] + u v f[i + 1, j + 1],
    with u and v the fractions of the step in log I, and held at the edges of the grid, as Table
    holds its ends.
    """

    def __init__(self, bias_before, bias, **figures):
        self.log_before = np.log(np.asarray(bias_before, dtype=float))
        self.log_bias = np.log(np.asarray(bias, dtype=float))
        if np.any(np.diff(self.log_before) <= 0) or np.any(np.diff(self.log_bias) <= 0):
            raise ValueError("the bias current does not rise with the code")
        self.figures = {name: np.asarray(value, dtype=float) for name, value in figures.items()}
        for name, value in self.figures.items():
            if value.shape != (self.log_before.size, self.log_bias.size):
                raise ValueError(f"{name} does not fill the grid of bias currents")

    @staticmethod
    def _place(grid, value):
        value = np.clip(np.log(value), grid[0], grid[-1])
        lower = np.clip(np.searchsorted(grid, value, side="right") - 1, 0, grid.size - 2)
        return lower, (value - grid[lower]) / (grid[lower + 1] - grid[lower])

    def __call__(self, name, bias_before, bias):
        row, across = self._place(self.log_before, np.asarray(bias_before, dtype=float))
        column, down = self._place(self.log_bias, np.asarray(bias, dtype=float))
        value = self.figures[name]
        return ((1 - across) * (1 - down) * value[row, column] + across * (1 - down) * value[row + 1, column]
                + (1 - across) * down * value[row, column + 1] + across * down * value[row + 1, column + 1])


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


def search_pair(detected_a, threshold_a, detected_b, threshold_b, sense_a=1, sense_b=1):
    """Two six-step searches clocked together, as the two sections of the cascade calibrate.

    Section A decides as in search. detected_b(trial, previous, trial_a, previous_a) also takes A's
    trial codes of the same and the previous step, because A's code sets the amplitude and shape of
    B's input while both search.
    """
    first = 1 << (BITS - 1)
    code_a = np.zeros(np.shape(threshold_a(0)), dtype=int)
    code_b = np.zeros(np.shape(threshold_b(0)), dtype=int)
    previous_a = np.full_like(code_a, first)
    previous_b = np.full_like(code_b, first)
    for step in range(BITS):
        weight = first >> step
        trial_a, trial_b = code_a | weight, code_b | weight
        high_a = sense_a * (detected_a(trial_a, previous_a) - threshold_a(step)) > 0
        high_b = sense_b * (detected_b(trial_b, previous_b, trial_a, previous_a) - threshold_b(step)) > 0
        code_a = np.where(high_a if sense_a < 0 else ~high_a, trial_a, code_a)
        code_b = np.where(high_b if sense_b < 0 else ~high_b, trial_b, code_b)
        previous_a, previous_b = trial_a, trial_b
    return code_a, code_b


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
