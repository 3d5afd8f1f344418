"""Block simulations that give the model its parameters, run through the corner's header and netlist."""

import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

DECKS = Path(__file__).resolve().parent / "decks"
TWO_PI_F = 2 * np.pi * 2e6
ECHO = re.compile(r"^(\w+) = (\S+)$")

# the phase targets, and the node that sel, sense and tap are tied to for each
TARGETS = {90: "0", 60: "vdd"}
SENSE = {90: 1, 60: -1}


class BlockError(Exception):
    """A block simulation failed or left a result that cannot be read."""


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self, environment=os.environ):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BlockError(f"{missing.args[0]} is not set; the model runs as a signoff command bench")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"{path} does not exist")
        self.header_text = self.header.read_text()
        if not re.search(r"^\.temp ", self.header_text, re.M):
            raise BlockError(f"{self.header} sets no temperature")

    def header_at(self, temp=None, seed=None):
        """The corner's header, at another temperature or with one mismatch draw.

        ngspice keeps the first seed option and the last .temp line, so a mismatch draw
        drops the header's own seed before it sets one.
        """
        lines = self.header_text.splitlines()
        if seed is not None:
            lines = [line for line in lines if not line.lower().startswith(".option seed")]
            lines += [".param MC_MM_SWITCH=1", f".option seed={seed}"]
        if temp is not None:
            lines.append(f".temp {temp:g}")
        return "\n".join(lines) + "\n"


def run(corner, deck, folder, fill=None, temp=None, seed=None):
    """Run one deck body after the header and netlist; return the values it echoed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = (DECKS / deck).read_text()
    for key, value in (fill or {}).items():
        body = body.replace(f"@{key}@", value)
    if "@" in re.sub(r"@\w+\[", "", body):
        raise BlockError(f"{deck}: a placeholder was left unfilled")
    (folder / "header.spice").write_text(corner.header_at(temp, seed))
    (folder / "run.sp").write_text(
        f"{deck} for the model\n.include header.spice\n.include {corner.netlist}\n{body}\n.end\n")

    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, text=True)
    elapsed = time.monotonic() - start

    # seconds of each block simulation, for the model's own cost
    place = folder.relative_to(corner.folder) if folder.is_relative_to(corner.folder) else folder
    with open(corner.folder / "model_timing.csv", "a") as timing:
        timing.write(f"{place},{deck},{elapsed:.1f}\n")
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BlockError(f"ngspice failed on {deck} in {folder} (exit {result.returncode})")
    for line in text.splitlines():
        if re.match(r"^\s*error\b", line, re.I) or "no such vector" in line:
            raise BlockError(f"{deck} in {folder}: {line.strip()}")
    echoed = {}
    for line in text.splitlines():
        match = ECHO.match(line.strip())
        if match:
            try:
                echoed[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BlockError(f"{deck} in {folder}: cannot read '{line.strip()}'")
    return echoed


def table(path, columns):
    """Numbers of a wrdata file with vector names, as a 2-d array of `columns` columns."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise BlockError(f"{path} holds no data")
    try:
        data = np.array([[float(item) for item in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BlockError(f"{path} holds a line that is not numbers")
    if data.ndim != 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise BlockError(f"{path} does not hold {columns} finite columns")
    return data


def echoed(values, name, deck):
    if name not in values:
        raise BlockError(f"{deck} did not print {name}")
    return values[name]


def squarer_load(corner, folder, temp=None):
    """Conductance and capacitance that the parked output squarer adds at z."""
    run(corner, "squarer_load.sp", folder, temp=temp)
    admittance = table(Path(folder) / "squarer_load.txt", 3)[0]
    if abs(admittance[0] - 2e6) > 1:
        raise BlockError("the squarer load is not at 2 MHz")
    # the source's current flows out of the load, so the load's admittance is its negative
    return -admittance[1], -admittance[2] / TWO_PI_F


def apf_tables(corner, folder, codes, temp=None):
    """Static curves, bias current and 2 MHz admittances of apf at each code, with the squarer load at z.

    The result holds under each target (90, 60) the static curves and bias, which both
    share because the switched units block dc, and that target's admittances, taken with
    sel low and high. gm2 alone comes from a second copy in a deck of its own, which keeps
    that copy out of the dc sweeps.

    The squarer is simulated on its own because a comparator held at its threshold makes
    every point of a dc sweep start again from gmin stepping.
    """
    folder = Path(folder)
    load_conductance, load_capacitance = squarer_load(corner, folder / "load", temp=temp)
    fill = {"CODES": " ".join(str(code) for code in codes)}
    run(corner, "apf_block.sp", folder, fill, temp=temp)
    run(corner, "apf_gm2.sp", folder / "gm2", fill, temp=temp)
    shared = {"code": np.array(codes), "voltage": None, "sink_vin": [], "sink_z": [], "bias": []}
    targets = {target: {"gm1": [], "c": [], "gm2": [], "gm2_total": [], "c_total": []} for target in TARGETS}
    for code in codes:
        vin_curve = table(folder / f"apf_vin_{code}.txt", 2)
        z_curve = table(folder / f"apf_z_{code}.txt", 2)
        if shared["voltage"] is None:
            shared["voltage"] = vin_curve[:, 0]
        if not (np.allclose(vin_curve[:, 0], shared["voltage"]) and np.allclose(z_curve[:, 0], shared["voltage"])):
            raise BlockError(f"code {code}: the sweeps do not share one voltage grid")
        shared["sink_vin"].append(vin_curve[:, 1])
        shared["sink_z"].append(z_curve[:, 1])

        operating = table(folder / f"apf_op_{code}.txt", 3)
        shared["bias"].append(operating[0, 1])

        # columns: frequency, then real and imaginary part of each current
        for target, result in targets.items():
            from_vin = table(folder / f"apf_ac_vin_{target}_{code}.txt", 3)[0]
            from_z = table(folder / f"apf_ac_z_{target}_{code}.txt", 3)[0]
            alone = table(folder / "gm2" / f"apf_gm2_{target}_{code}.txt", 3)[0]
            if abs(from_vin[0] - 2e6) > 1 or abs(from_z[0] - 2e6) > 1 or abs(alone[0] - 2e6) > 1:
                raise BlockError(f"code {code}: the admittances at {target} degrees are not at 2 MHz")
            result["gm1"].append(from_vin[1])
            result["c"].append(-from_vin[2] / TWO_PI_F)
            result["gm2_total"].append(from_z[1] + load_conductance)
            result["c_total"].append(from_z[2] / TWO_PI_F + load_capacitance)
            result["gm2"].append(-alone[1])
    for key in shared:
        if key != "voltage":
            shared[key] = np.array(shared[key])
    if np.any(shared["bias"] <= 0):
        raise BlockError("apf block: a bias current is not positive")
    shared["bias_voltage"] = table(folder / f"apf_op_{codes[len(codes) // 2]}.txt", 3)[0, 2]
    shared["load_conductance"], shared["load_capacitance"] = load_conductance, load_capacitance

    tables = {}
    for target, result in targets.items():
        result = {key: np.array(value) for key, value in result.items()}
        if np.any(result["gm1"] <= 0) or np.any(result["c"] <= 0):
            raise BlockError(f"apf block: gm1 or C at {target} degrees is not positive")
        result["g_star"] = result["gm2_total"] - result["gm2"]
        result["c_star"] = result["c_total"] - result["c"]
        tables[target] = {**shared, **result}

    # sel adds three units to the four, so C must grow by about 1.75 at 60 degrees
    growth = tables[60]["c"] / tables[90]["c"]
    if np.any(growth < 1.5) or np.any(growth > 2.0):
        raise BlockError(f"apf block: C grows by {growth.min():.3g} to {growth.max():.3g} with sel high, "
                         "not by about 1.75")
    return tables


def detector(corner, folder, target):
    """Trip point and slope of the detector chain, its ripple, and the filter residue 15 us after a step.

    The slope is that of filt - ref against the phase lead, so it is negative at 60 degrees,
    where the XNOR's duty falls as the phase rises.
    """
    leads = (target - 2, target + 2)
    run(corner, "detector.sp", folder, {"TARGET": TARGETS[target], "LEAD_LOW": str(leads[0]),
                                        "LEAD_HIGH": str(leads[1])})
    folder = Path(folder)
    window = (22e-6, 26e-6)
    means = {}
    ripple = []
    for lead in leads:
        data = table(folder / f"detector_lead{lead}.txt", 4)
        time = data[:, 0]
        if time[-1] < window[1] * 0.999:
            raise BlockError(f"detector run at {lead} degrees stopped at {time[-1]:.3g} s")
        grid = np.linspace(*window, 8001)
        filt = np.interp(grid, time, data[:, 1])
        ref = np.interp(grid, time, data[:, 2])
        means[lead] = float(np.mean(filt - ref))
        cycles = filt[:-1].reshape(8, 1000)
        ripple.append(float(np.mean(cycles.max(axis=1) - cycles.min(axis=1))))
        step = data
    slope = (means[leads[1]] - means[leads[0]]) / (leads[1] - leads[0])
    if np.sign(slope) != SENSE[target]:
        raise BlockError(f"the detector's output at {target} degrees does not "
                         f"{'rise' if SENSE[target] > 0 else 'fall'} with the phase lead")
    trip = leads[0] - means[leads[0]] / slope
    if abs(trip - target) > 5:
        raise BlockError(f"the detector at {target} degrees trips at {trip:.4g} degrees")
    step_time, step_value = step[:, 0], step[:, 3]
    supply = corner.vdd
    residue = (supply - float(np.interp(16e-6, step_time, step_value))) / supply
    return {"trip_deg": trip, "slope_v_per_deg": slope, "ripple_v": float(np.mean(ripple)),
            "residue": residue}


def strongarm_offset(corner, folder, seed=None):
    """StrongARM offset between the filter's ladders, with ref on the tap of each target."""
    values = run(corner, "strongarm.sp", folder, seed=seed)
    offsets = {}
    for target in TARGETS:
        offset = echoed(values, f"strongarm_offset{target}_v", "strongarm.sp")
        if abs(offset) > 0.3999:
            raise BlockError(f"the strongarm offset at {target} degrees in {folder} lies outside the searched "
                             "+/- 400 mV")
        offsets[target] = offset
    return offsets


def mismatch_draw(corner, folder, seed, bias_voltage):
    """Squarer offsets and delays, divider ratio and dac bit currents of one mismatch draw."""
    run(corner, "mismatch.sp", folder, {"BIAS": f"{bias_voltage:.6g}"}, seed=seed)
    return read_mismatch(folder, seed, corner.vdd)


def read_mismatch(folder, seed, supply, ramp_end=3.4e-6, tone_start=3.5e-6):
    folder = Path(folder)
    wave = table(folder / "mismatch_squarer_tran.txt", 6)
    time = wave[:, 0]

    # offset: the input against vcm where the output crosses half the supply, ramping up and down
    offsets = []
    for output, source in ((4, 1), (5, 2)):
        levels = []
        for rising in (True, False):
            edge = _first_crossing(time, wave[:, output], supply / 2, rising, 0.3e-6)
            if edge > ramp_end:
                raise BlockError(f"seed {seed}: a squarer does not switch on the ramp")
            levels.append(np.interp(edge, time, wave[:, source] - wave[:, 3]))
        offsets.append(sum(levels) / 2)

    # delay: output edge after the input's crossing of vcm, mean of both senses
    delays = []
    for output, source in ((4, 1), (5, 2)):
        edges = []
        for rising in (True, False):
            edge = _first_crossing(time, wave[:, output], supply / 2, rising, tone_start + 0.6e-6)
            crossing = _last_crossing(time, wave[:, source] - wave[:, 3], 0.0, rising, edge)
            edges.append(edge - crossing)
        delays.append(sum(edges) / 2)

    ratios = {}
    for target in TARGETS:
        divider = table(folder / f"mismatch_divider{target}.txt", 3)[0]
        ratios[target] = divider[1] / divider[2]
    bits = {}
    for code in (0, 1, 2, 4, 8, 16, 32, 63):
        bits[code] = table(folder / f"mismatch_dac_{code}.txt", 2)[0, 1]
    return {"offset_in": offsets[0], "offset_out": offsets[1], "delay_in": delays[0],
            "delay_out": delays[1], "ratio": ratios, "dac": bits}


def _first_crossing(time, value, level, rising, after):
    for index in range(len(time) - 1):
        if time[index] < after:
            continue
        if rising and value[index] <= level < value[index + 1] or not rising and value[index] >= level > value[index + 1]:
            return time[index] + (level - value[index]) / (value[index + 1] - value[index]) * (time[index + 1] - time[index])
    raise BlockError("a squarer output has no edge in the mismatch run")


def _last_crossing(time, value, level, rising, before):
    found = None
    for index in range(len(time) - 1):
        if time[index + 1] > before:
            break
        if rising and value[index] <= level < value[index + 1] or not rising and value[index] >= level > value[index + 1]:
            found = time[index] + (level - value[index]) / (value[index + 1] - value[index]) * (time[index + 1] - time[index])
    if found is None:
        raise BlockError("a squarer input has no crossing before its output edge")
    return found


def noise(corner, folder, code, target):
    values = run(corner, "noise.sp", folder, {"CODE": str(code), "TARGET": TARGETS[target]})
    return {name: echoed(values, name, "noise.sp") for name in ("apf_noise_in_v", "apf_noise_out_v", "filter_noise_v")}


def tracking(corner, folder, code, target, frequencies, amplitudes):
    """Transistor waveforms of apf at one code over frequency at 150 mV, and over amplitude at 2 MHz."""
    run(corner, "tracking.sp", folder, {
        "CODE": str(code),
        "TARGET": TARGETS[target],
        "FREQUENCIES": " ".join(f"{frequency:g}" for frequency in frequencies),
        "AMPLITUDES": " ".join(f"{amplitude:g}" for amplitude in amplitudes)})
    folder = Path(folder)
    waves = {}
    for frequency in frequencies:
        waves[("frequency", frequency)] = table(folder / f"tracking_{frequency:g}.txt", 3)
    for amplitude in amplitudes:
        waves[("amplitude", amplitude)] = table(folder / f"amplitude_{amplitude:g}.txt", 3)
    return waves


def cascade_admittances(corner, folder, code, temps):
    """Admittances at 2 MHz from vin and at z of apf_a and apf_b at one code, at each target and temperature.

    Each is returned as the complex current into z per volt, in the sense of apf_tables: gm1 - jwC
    from vin, gm2 + G* + jw(C + C*) at z, with the deck's 50 fF and without the squarer.
    """
    folder = Path(folder)
    run(corner, "cascade_admittance.sp", folder, {"CODE": str(code), "TEMPS": " ".join(f"{t:g}" for t in temps)})
    result = {}
    for temp in temps:
        result[temp] = {}
        for target in TARGETS:
            from_vin = table(folder / f"cascade_vin_{target}_{temp:g}.txt", 5)[0]
            from_z = table(folder / f"cascade_z_{target}_{temp:g}.txt", 5)[0]
            if abs(from_vin[0] - 2e6) > 1 or abs(from_z[0] - 2e6) > 1:
                raise BlockError(f"the admittances of apf_a and apf_b at {temp:g} C are not at 2 MHz")
            result[temp][target] = {"a": (complex(from_vin[1], from_vin[2]), complex(from_z[1], from_z[2])),
                                    "b": (complex(from_vin[3], from_vin[4]), complex(from_z[3], from_z[4]))}
    return result


def buffer_transfer(corner, folder, codes, temps, bias_voltage):
    """phase_buffer from a's z into b's allpass at each of b's codes, target and temperature.

    Returns under each temperature the buffer's output level with its input at vcm, and under each
    target the transfer vin_b/z_a and the buffer's input admittance at each code.
    """
    folder = Path(folder)
    run(corner, "cascade_buffer.sp", folder, {"CODES": " ".join(str(code) for code in codes),
                                              "TEMPS": " ".join(f"{t:g}" for t in temps),
                                              "BIAS": f"{bias_voltage:.6g}"})
    result = {}
    for temp in temps:
        level = table(folder / f"buffer_op_{temp:g}.txt", 3)[0, 1]
        if abs(level - 1.0) > 0.05:
            raise BlockError(f"the buffer's output sits at {level:.4g} V at {temp:g} C with its input at vcm")
        result[temp] = {"level": level}
        for target in TARGETS:
            transfer, admittance = [], []
            for code in codes:
                values = table(folder / f"buffer_ac_{target}_{temp:g}_{code}.txt", 5)[0]
                if abs(values[0] - 2e6) > 1:
                    raise BlockError(f"the buffer's transfer at {temp:g} C is not at 2 MHz")
                transfer.append(complex(values[1], values[2]))
                # the source's current flows out of the load, so the load's admittance is its negative
                admittance.append(-complex(values[3], values[4]))
            transfer = np.array(transfer)
            # an operating point that latched the buffer shows as a transfer far from unity
            gain_db, lag_deg = 20 * np.log10(np.abs(transfer)), -np.angle(transfer, deg=True)
            if np.any(np.abs(gain_db) > 1) or np.any(np.abs(lag_deg) > 20):
                raise BlockError(f"the buffer's transfer at {target} degrees and {temp:g} C lies outside 1 dB "
                                 "and 20 degrees of unity")
            result[temp][target] = {"code": np.array(codes), "transfer": transfer,
                                    "admittance": np.array(admittance)}
    return result


def cascade_wave(corner, folder, codes, targets):
    """Transistor waveforms of vin, a's z and b's z, with each section held at its own code and target."""
    run(corner, "cascade_tran.sp", folder, {"CODE_A": str(codes[0]), "CODE_B": str(codes[1]),
                                            "TARGET_A": TARGETS[targets[0]], "TARGET_B": TARGETS[targets[1]]})
    return table(Path(folder) / "cascade_wave.txt", 4)
