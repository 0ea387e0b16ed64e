# ==============================================================================
# model.py  block parameters, model runs and model figures
# ==============================================================================
# Every deck gets its own ngspice process and folder under $SIGNOFF_DIR, and a
# deck or model run that fails makes the bench exit non-zero.

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from letra import points
from letra.measure import MeasureError, best_fit, crossings, read_wrdata, sample_at, trip_point

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SOURCES = [ROOT / "model" / "letra.sv", ROOT / "model" / "letra_tb.sv"]

VS_V = 1.5
SENSOR_FF = 50.0
CPAR_F = 2e-12
CSENSOR_PF = 1.0
PERIOD_S = 1e-6
RATE_HZ = 1.0 / PERIOD_S
BAND_HZ = 1e3
CDS_DELAY_S = 0.49e-6      # clamp opening (B2) to the x sample at the CLK rise
# The switching charge that sets most of the integrator's leak is not in an
# operating point, so the model takes the dac_leakage row's bound where the
# static leak reads higher.
LEAK_FLOOR_GOHM = 4.0
DECK_MINUTES = 10
MODEL_MINUTES = 5

# model records: settling cycles, recorded cycles, periods in the record
LEVEL_RECORD = (2000, 8192)
RESOLUTION_RECORD = (2000, 65536, 3)
RAMP_RECORD = (2000, 131072, 1)
REPLAY_RECORD = (2000, 50000)
RESOLUTION_AMPLITUDE_FF = 40.0
REPLAY_AMPLITUDE_FF = 25.0
REPLAY_FREQUENCY_HZ = 200.0

STIMULUS = {"constant": 0, "sine": 1, "triangle": 2}
BOLTZMANN = 1.380649e-23

# A gmin or source stepping warning on the way to an operating point is no
# failure; an analysis that does not end is.
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"no such vector|cannot open|unable to open|^\s*\.?meas\w*\s.*failed")


# ------------------------------------------------------------------------------
# Netlist capacitors
# ------------------------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: '{word}'")
    return float(f"{float(match[1]) * SUFFIX.get(match[2], 1.0):.12g}")


def subcircuits(text):
    """Lines of each .subckt in a netlist, continuations joined, keyed by lower-case name."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    blocks, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            blocks[name] = []
        elif keyword == ".ends":
            name = None
        elif name:
            blocks[name].append(words)
    return blocks


def capacitors(block, first, second):
    """cap_cmim geometries (w, l) and plain capacitance between two nets of one block."""
    pair = {first.lower(), second.lower()}
    units, wire = [], 0.0
    for words in block:
        lower = [word.lower() for word in words]
        if lower[0].startswith("x") and "cap_cmim" in lower and set(lower[1:3]) == pair:
            size = dict(word.split("=", 1) for word in lower if "=" in word)
            units.append((spice_number(size["w"]), spice_number(size["l"])))
        elif lower[0].startswith("c") and set(lower[1:3]) == pair:
            wire += spice_number(lower[3])
    return units, wire


# The capacitors of the model, each as (block, the two nets of each side).
CAPACITORS = {
    "cf":   ("charge_amp",   [("SP", "CAN"), ("SN", "CAP")]),
    "ccm":  ("sensor_drive", [("SP", "CDRV"), ("SN", "CDRV")]),
    "ccl":  ("cds",          [("GP", "CAP"), ("GN", "CAN")]),
    "ch":   ("cds",          [("GP", "XN"), ("GN", "XP")]),
    "cint": ("integrator",   [("AOUTP", "VSS"), ("AOUTN", "VSS")]),
    "ccmp": ("comparator",   [("TP", "BP"), ("TN", "BN")]),
}


def netlist_capacitors(text):
    """Per capacitor, its units and wire of each side; both sides must be drawn alike."""
    blocks = subcircuits(text)
    found = {}
    for name, (block, sides) in CAPACITORS.items():
        if block not in blocks:
            raise MeasureError(f"the netlist holds no subcircuit {block}")
        drawn = [capacitors(blocks[block], *side) for side in sides]
        if not drawn[0][0] or any(sorted(units) != sorted(drawn[0][0]) for units, _ in drawn):
            raise MeasureError(f"{block}: {name} has no cap_cmim, or its sides differ")
        found[name] = drawn
    return found


def capacitance_deck(geometries):
    """Reference instances, one a geometry, with both plates grounded."""
    lines = [f"xref{index} 0 0 cap_cmim w={w!r} l={l!r}" for index, (w, l) in enumerate(geometries)]
    lines += [".control", "op"]
    lines += [f"let c{index} = @c.xref{index}.c1[capacitance]" for index in range(len(geometries))]
    lines += [f"echo \"c{index} $&c{index}\" >> caps.txt" for index in range(len(geometries))]
    lines += ["quit", ".endc"]
    return "\n".join(lines) + "\n"


def capacitance_values(found, values):
    """Per capacitor, the mean of its sides in pF, units at the corner's value plus wire."""
    result = {}
    for name, sides in found.items():
        totals = [sum(values[unit] for unit in units) + wire for units, wire in sides]
        result[name] = 1e12 * float(np.mean(totals))
    return result


# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

def deck(title, header, netlist, parameters, body):
    lines = [f"letra-sense model: {title}", f'.include "{header}"', f'.include "{netlist}"']
    if parameters:
        lines.append(".param " + " ".join(f"{key}={value!r}" for key, value in parameters.items()))
    lines += [body, ".end"]
    return "\n".join(lines) + "\n"


def run_spice(folder, text, outputs):
    """Run one deck in its folder; every output file must exist afterwards."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)
    log = folder / "deck.log"
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=DECK_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{folder}: ran longer than {DECK_MINUTES} minutes") from None
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        raise MeasureError(f"{folder}: {failures[0] if failures else f'exit code {done.returncode}'}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise MeasureError(f"{folder}: wrote no {', '.join(missing)}")
    return [folder / name for name in outputs]


def read_pairs(path):
    """'name value' or 'name = value' lines, every value finite."""
    values = {}
    for line in filter(str.strip, Path(path).read_text().splitlines()):
        match = re.fullmatch(r"\s*(\w+)\s*=?\s*(\S+)\s*", line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{path}: no finite value in '{line.strip()}'")
        values[match[1].lower()] = value
    return values


def need(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return [values[name] for name in names]


def dac_figures(path):
    """Up, down and sweep charge a cycle in fC, and the leak in GOhm, from the six operating points."""
    current = {}
    for line in filter(str.strip, Path(path).read_text().splitlines()):
        words = line.split()
        try:
            ydiff, decision, value = (float(word) for word in words[1:])
        except ValueError:
            raise MeasureError(f"{path}: not a point in '{line.strip()}'") from None
        if words[0] != "point" or not math.isfinite(value):
            raise MeasureError(f"{path}: not a point in '{line.strip()}'")
        current[(round(ydiff, 3), int(decision))] = value
    needed = [(y, d) for y in (0.0, 0.15, -0.15) for d in (1, 0)]
    if any(key not in current for key in needed):
        raise MeasureError(f"{path}: six points expected")
    charge = {key: value * PERIOD_S * 1e15 for key, value in current.items()}
    sweep = (charge[(0.0, 1)] + charge[(0.0, 0)]) / 2
    step = (charge[(0.0, 1)] - charge[(0.0, 0)]) / 2
    if step <= 0:
        raise MeasureError(f"{path}: DEC high does not charge y upward")
    mean_plus = (charge[(0.15, 1)] + charge[(0.15, 0)]) / 2
    mean_minus = (charge[(-0.15, 1)] + charge[(-0.15, 0)]) / 2
    slope = (mean_plus - mean_minus) * 1e-15 / PERIOD_S / 0.3
    leak = math.inf if slope == 0 else -1 / slope * 1e-9
    if leak <= 0:
        raise MeasureError(f"{path}: the integrator charge grows with y, a negative leak")
    return {"dac_up_fc": step, "dac_down_fc": step, "dac_sweep_fc": sweep, "leak_gohm": leak}


def comparator_offset_mv(path):
    """Trip point of y against x in mV, at the strobes of the ramp."""
    time, (ydiff, decision, hold) = read_wrdata(path, 3)
    strobes = crossings(time, hold, 0.5, False)
    strobes = strobes[(strobes > 3e-6) & (strobes < time[-1] - 0.35e-6)]
    if strobes.size < 10:
        raise MeasureError(f"{path}: fewer than ten strobes inside the ramp")
    ramp = sample_at(time, ydiff, strobes)
    decisions = sample_at(time, decision, strobes + 0.3e-6)
    return 1e3 * trip_point(ramp, decisions, 0.5)


def check_noise_summary(path):
    """Every device contribution of the integrated noise must be finite and not negative.

    A fully-on hv switch can read negative thermal noise in the kit, which would
    lower the total unseen.
    """
    count = 0
    for line in filter(str.strip, Path(path).read_text().splitlines()):
        name, _, value = line.rpartition("=")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{path}: not a number in '{line.strip()}'") from None
        if not math.isfinite(number) or number < 0:
            raise MeasureError(f"{path}: {name.strip()} is {value.strip()}")
        count += 1
    if count < 2:
        raise MeasureError(f"{path}: no device contributions")
    return count


def comparator_noise_v(capacitance_pf, celsius):
    """kT/C of the offset-storage sample on both comparator input caps, differential, in V.

    The preamplifier's own thermal noise is left out of this estimate.
    """
    if capacitance_pf <= 0 or celsius < -273.15:
        raise MeasureError("the comparator caps and the temperature must be physical")
    return math.sqrt(2 * BOLTZMANN * (celsius + 273.15) / (capacitance_pf * 1e-12))


def sampled_noise_v(path, delay):
    """RMS noise of one x sample: the spectrum at x through the CDS difference of two samples `delay` apart."""
    frequency, (spectrum,) = read_wrdata(path, 1)
    if np.any(spectrum < 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: a negative noise density or frequency")
    weight = 4 * np.sin(np.pi * frequency * delay) ** 2
    density = spectrum ** 2 * weight
    return float(math.sqrt(np.sum(np.diff(frequency) * (density[1:] + density[:-1]) / 2)))


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(path) for path in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise MeasureError(f"iverilog failed: {done.stderr.strip() or done.returncode}")
    return image


def write_parameters(path, parameters):
    path.write_text("".join(f"+{name}={value!r}\n" for name, value in parameters.items()))


def read_parameters(path):
    """The plusargs of a parameter file, each '+name=value' with a finite value."""
    arguments = []
    for line in filter(str.strip, Path(path).read_text().splitlines()):
        match = re.fullmatch(r"\+(\w+)=(\S+)", line.strip())
        if not match:
            raise MeasureError(f"{path}: not a plusarg in '{line.strip()}'")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}: not a number in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: no finite value in '{line.strip()}'")
        arguments.append(line.strip())
    return arguments


def run_model(image, parameter_file, csv, stimulus, settle, cycles, **settings):
    """One model run; the record as columns cycle, cdiff_ff, x_ff, level_ff, dec."""
    # vvp answers a plusarg from its first match, so the settings of the run
    # come ahead of the parameter file.
    arguments = [f"+stimulus={STIMULUS[stimulus]}", f"+settle={settle}", f"+cycles={cycles}", f"+csv={csv}"]
    arguments += [f"+{name}={value!r}" for name, value in settings.items()]
    arguments += read_parameters(parameter_file)
    csv.unlink(missing_ok=True)
    try:
        done = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True,
                              timeout=MODEL_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the model ran longer than {MODEL_MINUTES} minutes") from None
    if done.returncode != 0 or "written" not in done.stdout:
        raise MeasureError(f"the model run failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return read_record(csv, cycles)


def read_record(path, cycles):
    try:
        record = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if record.shape != (cycles, 5) or not np.all(np.isfinite(record)):
        raise MeasureError(f"{path}: {cycles} finite rows of five columns expected")
    return record


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def band_limit(samples, rate, band):
    """The record with every DFT bin above band removed; the record must be one period of its signal."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16 or not np.all(np.isfinite(samples)):
        raise MeasureError("need sixteen or more finite samples")
    if not 0 < band < rate / 2:
        raise MeasureError("the band must lie between zero and half the sample rate")
    spectrum = np.fft.rfft(samples)
    spectrum[np.fft.rfftfreq(samples.size, 1 / rate) > band] = 0
    return np.fft.irfft(spectrum, samples.size)


def fit_error(inputs, outputs):
    """Outputs less their least-squares gain and offset on the inputs."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.size < 3 or np.ptp(inputs) == 0:
        raise MeasureError("inputs and outputs of one length, three or more, and a spread of inputs expected")
    gain, offset = np.polyfit(inputs, outputs, 1)
    if gain <= 0:
        raise MeasureError("the output does not follow the input")
    return outputs - (gain * inputs + offset)


def resolution_ff(cdiff, level, rate=RATE_HZ, band=BAND_HZ):
    """RMS error of the band-limited level against its gain and offset fit on the input."""
    return float(np.sqrt(np.mean(fit_error(band_limit(cdiff, rate, band), band_limit(level, rate, band)) ** 2)))


def loop_nonlinearity_pct(cdiff, level, rate=RATE_HZ, band=BAND_HZ):
    """Best-fit nonlinearity of the band-limited level over a ramp, in percent of the input span."""
    return best_fit(band_limit(cdiff, rate, band), band_limit(level, rate, band))[2]


def match_pct(model, transistor):
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor == 0:
        raise MeasureError("both sensitivities must be finite and the transistor one non-zero")
    return 100 * abs(model / transistor - 1)


def report(figures):
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"not finite: {', '.join(bad)}")
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def block_parameters(folder, header, netlist, celsius):
    """The model's parameters at this corner, from its own decks."""
    found = netlist_capacitors(netlist.read_text())
    geometries = sorted({unit for sides in found.values() for units, _ in sides for unit in units})
    (caps,) = run_spice(folder / "caps", deck("capacitor values", header, netlist, {},
                                              capacitance_deck(geometries)), ["caps.txt"])
    values = read_pairs(caps)
    unit_values = dict(zip(geometries, need(values, [f"c{index}" for index in range(len(geometries))], caps)))
    capacitance = capacitance_values(found, unit_values)
    ccm_w, ccm_l = found["ccm"][0][0][0]

    (ota,) = run_spice(folder / "ota", deck("ota_fc gain and input capacitance", header, netlist, {},
                                            (BENCHES / "model_ota.inc").read_text()), ["ota.txt"])
    ota_gain_db, ota_cin_f = need(read_pairs(ota), ["dc_gain_db", "cin_f"], ota)

    (dac,) = run_spice(folder / "dac", deck("DAC currents", header, netlist, {},
                                            (BENCHES / "model_dac.inc").read_text()), ["dac.txt"])
    dac_values = dac_figures(dac)

    (comparator,) = run_spice(folder / "comparator", deck("comparator trip point", header, netlist, {},
                                                          (BENCHES / "model_comparator.inc").read_text()),
                              ["comparator.dat"])
    offset_mv = comparator_offset_mv(comparator)

    noise_parameters = {"csensor": CSENSOR_PF * 1e-12, "cdiff": SENSOR_FF * 1e-15, "cpar": CPAR_F,
                        "ccm_w": ccm_w, "ccm_l": ccm_l}
    noise, summary = run_spice(folder / "noise", deck("noise at x", header, netlist, noise_parameters,
                                                      (BENCHES / "model_noise.inc").read_text()),
                               ["noise.dat", "noise_summary.txt"])
    check_noise_summary(summary)
    noise_v = sampled_noise_v(noise, CDS_DELAY_S)

    return {"vs_v": VS_V, "cf_pf": capacitance["cf"], "csensor_pf": CSENSOR_PF, "ccm_pf": capacitance["ccm"],
            "ota1_gain_db": ota_gain_db, "ota1_cin_pf": ota_cin_f * 1e12,
            "ccl_pf": capacitance["ccl"], "ch_pf": capacitance["ch"],
            "ota2_gain_db": ota_gain_db, "ota2_cin_pf": ota_cin_f * 1e12,
            "cmp_offset_mv": offset_mv, "cmp_noise_mv": comparator_noise_v(capacitance["ccmp"], celsius) * 1e3,
            "x_noise_mv": noise_v * 1e3,
            "cint_pf": capacitance["cint"], "period_us": PERIOD_S * 1e6} | dac_values | {
            "leak_gohm": min(dac_values["leak_gohm"], LEAK_FLOOR_GOHM)}


def transistor_sensitivity(folder, header, netlist):
    """x at -50 and +50 fF on the loop-free front end, in mV per fF, and the source level."""
    rows = {}
    for sign in (-1, 1):
        point = folder / f"frontend_{'minus' if sign < 0 else 'plus'}"
        deck_path = points.write_deck(point, "model", header, netlist, CPAR_F, sign * SENSOR_FF * 1e-15)
        rows[sign] = points.run_point(point, deck_path)
    return (rows[1]["x_v"] - rows[-1]["x_v"]) * 1e3 / (2 * SENSOR_FF), rows[1]["source_v"]


def model_figures(folder, parameters, seed):
    image = compile_model(folder)
    parameter_file = folder / "model_parameters.txt"
    write_parameters(parameter_file, parameters | {"seed": seed})
    common = {"cpar_pf": CPAR_F * 1e12}
    mv_per_ff = parameters["vs_v"] / parameters["cf_pf"]

    levels = {}
    for sign in (-1, 1):
        settle, cycles = LEVEL_RECORD
        record = run_model(image, parameter_file, folder / f"level_{sign:+d}.csv", "constant", settle, cycles,
                           center_ff=sign * SENSOR_FF, **common)
        levels[sign] = float(np.mean(record[:, 3]))
    sensitivity = (levels[1] - levels[-1]) * mv_per_ff / (2 * SENSOR_FF)

    settle, cycles, periods = RESOLUTION_RECORD
    record = run_model(image, parameter_file, folder / "resolution.csv", "sine", settle, cycles,
                       amplitude_ff=RESOLUTION_AMPLITUDE_FF, frequency_hz=periods * RATE_HZ / cycles, **common)
    resolution = resolution_ff(record[:, 1], record[:, 3])

    # The ramp runs without the injected noise, whose in-band peaks would
    # otherwise set the largest residual.
    settle, cycles, periods = RAMP_RECORD
    record = run_model(image, parameter_file, folder / "ramp.csv", "triangle", settle, cycles,
                       amplitude_ff=SENSOR_FF, frequency_hz=periods * RATE_HZ / cycles, x_noise_mv=0.0,
                       cmp_noise_mv=0.0, **common)
    nonlinearity = loop_nonlinearity_pct(record[:, 1], record[:, 3])

    settle, cycles = REPLAY_RECORD
    run_model(image, parameter_file, folder / "replay.csv", "sine", settle, cycles,
              amplitude_ff=REPLAY_AMPLITUDE_FF, frequency_hz=REPLAY_FREQUENCY_HZ, **common)
    return sensitivity, resolution, nonlinearity


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m letra.model (as a signoff command bench)", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = points.environment()
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        celsius = float(os.environ["SIGNOFF_TEMP"])
        parameters = block_parameters(folder, header, netlist, celsius)
        transistor, source_v = transistor_sensitivity(folder, header, netlist)
        if abs(source_v - parameters["vs_v"]) > 1e-9:
            raise MeasureError(f"the front end ran at Vs = {source_v} V, the model at {parameters['vs_v']} V")
        sensitivity, resolution, nonlinearity = model_figures(folder, parameters, seed)
        noise_ff = parameters["x_noise_mv"] / transistor
        text = report({
            "sensitivity_match_pct": match_pct(sensitivity, transistor),
            "sensitivity_model_mv_ff": sensitivity,
            "sensitivity_transistor_mv_ff": transistor,
            "resolution_ff": resolution,
            "loop_nonlinearity_pct": nonlinearity,
            "noise_x_uv": parameters["x_noise_mv"] * 1e3,
            "noise_sample_ff": noise_ff,
            "noise_band_ff": noise_ff * math.sqrt(2 * BAND_HZ / RATE_HZ),
            "noise_cmp_uv": parameters["cmp_noise_mv"] * 1e3,
            "cf_ff": parameters["cf_pf"] * 1e3,
            "ota_gain_db": parameters["ota1_gain_db"],
            "step_mv": 2 * parameters["dac_up_fc"] / parameters["cint_pf"],
            "sweep_fc": parameters["dac_sweep_fc"],
            "leak_gohm": parameters["leak_gohm"],
            "cmp_offset_mv": parameters["cmp_offset_mv"],
        })
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
