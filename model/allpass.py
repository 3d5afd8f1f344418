"""The single-VDTA allpass: its small-signal transfer and its large-signal response at z."""

import numpy as np

VCM = 1.0


def transfer(frequency, c, c_star, gm1, gm2, g_star):
    """Vout/Vin = (sC - gm1) / (s(C + C*) + gm2 + G*)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (s * c - gm1) / (s * (c + c_star) + gm2 + g_star)


def phase_deg(response):
    """arg(Vout/Vin) in degrees, 180 at dc falling to 0 far above."""
    phase = np.degrees(np.angle(response))
    return np.where(phase < 0, phase + 360, phase)


class Curves:
    """Static currents that apf sinks from z, tabulated on one voltage grid for many cases.

    sink_vin[case] is taken with z held at vcm and sink_z[case] with vin held at vcm, so the
    sum less their common point is the sink at (vin, z). Each is scaled so that its slope at
    vcm equals the small-signal conductance at 2 MHz (gm1, and gm2 + G*).
    """

    def __init__(self, voltage, sink_vin, sink_z, gm1, gm2_total):
        self.voltage = np.asarray(voltage, dtype=float)
        self.step = self.voltage[1] - self.voltage[0]
        if not np.allclose(np.diff(self.voltage), self.step, rtol=1e-6, atol=1e-9):
            raise ValueError("the static curves need an evenly spaced voltage grid")
        sink_vin = np.atleast_2d(np.asarray(sink_vin, dtype=float))
        sink_z = np.atleast_2d(np.asarray(sink_z, dtype=float))
        if sink_vin.shape != sink_z.shape or sink_vin.shape[1] != self.voltage.size:
            raise ValueError("static curves and voltage grid disagree in length")

        centre = self._lookup(sink_vin, np.full(len(sink_vin), VCM))
        self.vin_part = (sink_vin - centre[:, None]) * (np.asarray(gm1) / self._slope(sink_vin))[:, None]
        self.z_part = sink_z * (np.asarray(gm2_total) / self._slope(sink_z))[:, None]
        self.cases = len(sink_vin)

    def _index(self, value):
        position = (np.asarray(value) - self.voltage[0]) / self.step
        if np.any(position < 0) or np.any(position > self.voltage.size - 1):
            raise ValueError("a node left the tabulated range of the static curves")
        lower = np.minimum(np.floor(position).astype(int), self.voltage.size - 2)
        return lower, position - lower

    def _lookup(self, table, value):
        lower, fraction = self._index(value)
        rows = np.arange(len(table))
        return table[rows, lower] * (1 - fraction) + table[rows, lower + 1] * fraction

    def _slope(self, table):
        lower, _ = self._index(np.full(len(table), VCM))
        rows = np.arange(len(table))
        return (table[rows, lower + 1] - table[rows, lower - 1]) / (2 * self.step)

    def sink(self, vin, z):
        return self._lookup(self.vin_part, vin) + self._lookup(self.z_part, z)

    def rest(self):
        """z where nothing flows, with vin at vcm."""
        z = np.full(self.cases, VCM)
        for _ in range(50):
            slope = (self.sink(np.full(self.cases, VCM), z + 1e-4)
                     - self.sink(np.full(self.cases, VCM), z - 1e-4)) / 2e-4
            z = z - self.sink(np.full(self.cases, VCM), z) / slope
        return z


def source_amplitude_at_vin(source_amplitude, resistance, frequency, c, response):
    """Amplitude at vin when the source drives it through its resistance into C (Vin - Vout)."""
    s = 2j * np.pi * frequency
    return source_amplitude / np.abs(1 + s * resistance * np.asarray(c) * (1 - np.asarray(response)))


def _last_two_cycles(slope, z, step, cycles, steps_per_cycle):
    """Fourth-order Runge-Kutta of dz/dt = slope(t, z) from rest over `cycles` periods; the last two are kept."""
    keep = 2 * steps_per_cycle
    total = cycles * steps_per_cycle
    record = np.empty((z.shape[0], keep + 1))
    for index in range(total + 1):
        time = index * step
        if index >= total - keep:
            record[:, index - (total - keep)] = z
        if index == total:
            break
        k1 = slope(time, z)
        k2 = slope(time + step / 2, z + step / 2 * k1)
        k3 = slope(time + step / 2, z + step / 2 * k2)
        k4 = slope(time + step, z + step * k3)
        z = z + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return (np.arange(keep + 1) + total - keep) * step, record


def steady_state(curves, c, c_total, frequency, amplitude, cycles=8, steps_per_cycle=800):
    """Last two cycles of vin = vcm + A sin(wt) and of z, each as [case, time].

    Kirchhoff's law at z: (C + C*) dz/dt = C dvin/dt - sink(vin, z), integrated by RK4.
    """
    c = np.asarray(c, dtype=float)
    c_total = np.asarray(c_total, dtype=float)
    amplitude = np.broadcast_to(np.asarray(amplitude, dtype=float), (curves.cases,))
    omega = 2 * np.pi * frequency
    step = 1 / (frequency * steps_per_cycle)

    def slope(time, z):
        vin = VCM + amplitude * np.sin(omega * time)
        dvin = amplitude * omega * np.cos(omega * time)
        return (c * dvin - curves.sink(vin, z)) / c_total

    time, record = _last_two_cycles(slope, curves.rest(), step, cycles, steps_per_cycle)
    return time, VCM + amplitude[:, None] * np.sin(omega * time)[None, :], record


def _tone(time, value, frequency):
    value = np.atleast_2d(value)[:, :-1]
    basis = np.exp(-2j * np.pi * frequency * time[:-1])
    return np.sum((value - value.mean(axis=1, keepdims=True)) * basis, axis=1)


def fundamental_phase_deg(time, vin, z, frequency):
    """Phase of the fundamental of z against that of vin, over the whole cycles given."""
    return phase_deg(_tone(time, z, frequency) / _tone(time, vin, frequency))


def fundamental_gain_db(time, vin, z, frequency):
    return 20 * np.log10(np.abs(_tone(time, z, frequency) / _tone(time, vin, frequency)))


def _crossings(time, value, level, rising):
    above = value > level
    change = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for index in change:
        if above[index + 1] != rising:
            continue
        fraction = (level - value[index]) / (value[index + 1] - value[index])
        found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found


def edge_phase_deg(time, vin, z, frequency, offset_in=0.0, offset_out=0.0):
    """Phase between vin and z as the XOR of the two squarers sees it: 180 x duty.

    Each squarer switches where its input crosses vcm plus its offset, and the XOR is high
    between a vin edge and the nearest z edge of the same sense, so a lead and a lag of
    the same size give the same duty.
    """
    period = 1 / frequency
    leads = []
    for rising in (True, False):
        vin_edges = _crossings(time, vin, VCM + offset_in, rising)
        z_edges = _crossings(time, z, VCM + offset_out, rising)
        if not vin_edges or not z_edges:
            raise ValueError("a squarer input does not cross its threshold")
        reference = vin_edges[-1]
        gaps = [(reference - edge) % period for edge in z_edges]
        leads.append(min(min(gap, period - gap) for gap in gaps))
    return 360 * frequency * (leads[0] + leads[1]) / 2


def edge_figures(time, reference, z, frequency, step=1e-3):
    """Edge phase of each case and its slopes against the offsets of the reference's and z's squarers."""
    figures = {"edge": [], "per_offset_in": [], "per_offset_out": []}
    for case in range(len(z)):
        edge = edge_phase_deg(time, reference[case], z[case], frequency)
        figures["edge"].append(edge)
        figures["per_offset_in"].append(
            (edge_phase_deg(time, reference[case], z[case], frequency, offset_in=step) - edge) / step)
        figures["per_offset_out"].append(
            (edge_phase_deg(time, reference[case], z[case], frequency, offset_out=step) - edge) / step)
    return {name: np.asarray(value) for name, value in figures.items()}


def harmonics(time, value, frequency, count):
    """Complex amplitudes V_k of value = Re(sum over k of V_k exp(jk wt)), k = 0 to count, over whole cycles."""
    value = np.atleast_2d(value)[:, :-1]
    # sums of products rather than a matrix product, which numpy would hand to a threaded blas
    amplitudes = np.array([2 * np.mean(value * np.exp(-2j * np.pi * frequency * k * time[:-1]), axis=1)
                           for k in range(count + 1)]).T
    amplitudes[:, 0] /= 2
    return amplitudes


def driven_steady_state(curves, c, c_total, frequency, drive, cycles=8, steps_per_cycle=800):
    """Last two cycles of vin = Re(sum over k of V_k exp(jk wt)) and of z, each as [case, time].

    The node equation of steady_state, (C + C*) dz/dt = C dvin/dt - sink(vin, z), with a periodic
    vin given by its harmonics drive[case, k], k = 0 to K.
    """
    c = np.asarray(c, dtype=float)
    c_total = np.asarray(c_total, dtype=float)
    drive = np.atleast_2d(np.asarray(drive, dtype=complex))
    order = np.arange(drive.shape[1])
    omega = 2 * np.pi * frequency
    step = 1 / (frequency * steps_per_cycle)

    def source(time):
        terms = drive * np.exp(1j * omega * order * time)
        return terms.sum(axis=1).real, (terms * (1j * omega * order)).sum(axis=1).real

    def slope(time, z):
        vin, dvin = source(time)
        return (c * dvin - curves.sink(vin, z)) / c_total

    time, record = _last_two_cycles(slope, curves.rest(), step, cycles, steps_per_cycle)
    vin = sum(drive[:, [k]] * np.exp(1j * omega * k * time)[None, :] for k in order).real
    return time, vin, record
