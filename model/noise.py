"""Input-referred noise of the first integrator from the noise bench's .noise totals."""

import argparse
import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23
OSR = 64
INSTANCE = "xdut2"
BAND_FILE = "noise_band{}.txt"
WHITE_FILE = "noise_white.txt"
LOG_FILE = "run.log"
PARAMETERS = ("bands", "white_noise_gain", "white_band_hz", "fcl_mhz", "cs1_pf", "ctrim_pf", "temp_k")

# PSP103 source names: channel thermal and its induced gate part, channel flicker
# (the main and the edge source share the name "flicker"), and gate tunnelling.
THERMAL = ("idid", "ididedge", "igig")
FLICKER = ("flicker",)
GATE = ("igs", "igd")

_LINE = re.compile(r"^(\S.*?)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    pass


# Totals file

def read_totals(path):
    """Read `print all` of a noise totals plot as a list of (name, volts rms)."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    if not lines:
        raise NoiseError(f"{path}: file is empty")

    entries = []
    for number, line in enumerate(lines, 1):
        match = _LINE.match(line)
        if not match:
            raise NoiseError(f"{path}:{number}: not a 'name = value' line: '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise NoiseError(f"{path}:{number}: non-numeric value in '{line.strip()}'") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path}:{number}: noise total must be finite and not negative, got {value}")
        entries.append((match.group(1), value))

    if not any(name == "onoise_total" for name, _ in entries):
        raise NoiseError(f"{path}: no onoise_total line, so this is not a noise totals plot")
    return entries


def split_name(name):
    """Split onoise_total_<device>_<source> into (instance path, source)."""
    body = name[len("onoise_total_"):]
    device, _, source = body.rpartition("_")
    path = device.split(".")
    return path, source


def source_kind(source):
    if source in THERMAL:
        return "thermal"
    if source in FLICKER:
        return "flicker"
    if source in GATE:
        return "gate"
    return "other"


def sum_by_kind(entries, instance=INSTANCE):
    """Root-sum-square of one instance's output noise sources, by kind.

    ngspice prints each device's own total next to its sources, so a name that is
    the prefix of another name is a total and is skipped. Sources that share a
    name (PSP's two flicker sources) are separate and both counted.
    """
    names = [name for name, _ in entries if name.startswith("onoise_total_")]
    totals = {name for name in names if any(other.startswith(name + "_") for other in names)}

    power = {"thermal": 0.0, "flicker": 0.0, "gate": 0.0, "other": 0.0}
    count = 0
    for name, value in entries:
        if not name.startswith("onoise_total_") or name in totals:
            continue
        path, source = split_name(name)
        if len(path) < 2 or path[1] != instance:
            continue
        power[source_kind(source)] += value * value
        count += 1
    if count == 0:
        raise NoiseError(f"no noise source of instance {instance} in the totals")
    return {kind: math.sqrt(value) for kind, value in power.items()}


def largest_source(entries, instance=INSTANCE, kinds=("thermal", "flicker", "other")):
    """Name and value of the largest single source of the given kinds."""
    names = [name for name, _ in entries if name.startswith("onoise_total_")]
    totals = {name for name in names if any(other.startswith(name + "_") for other in names)}
    best = None
    for name, value in entries:
        if not name.startswith("onoise_total_") or name in totals:
            continue
        path, source = split_name(name)
        if len(path) < 2 or path[1] != instance or source_kind(source) not in kinds:
            continue
        if best is None or value > best[1]:
            best = (name[len("onoise_total_"):], value)
    if best is None:
        raise NoiseError(f"no noise source of instance {instance} in the totals")
    return best


# Bench parameters

def read_parameters(path, names=PARAMETERS):
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    values = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = [line.strip() for line in handle]
    for line in lines:
        match = _LINE.match(line)
        if match and match.group(1) == "bands":
            names = names + tuple(f"band{k}_gain2" for k in range(1, int(float(match.group(2))) + 1))
            break
    for line in lines:
        match = _LINE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise NoiseError(f"{path}: non-numeric {match.group(1)} in '{line}'") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise NoiseError(f"{path}: the deck printed no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise NoiseError(f"{path}: {name} must be positive, got {values[name]}")
    return values


# Estimate

def band_gains(parameters):
    """Mean squared noise gain of each sub-band, band1_gain2 and on."""
    return [parameters[f"band{k}_gain2"] for k in range(1, int(parameters["bands"]) + 1)]


def estimate(bands, white, parameters, osr=OSR):
    """Input-referred in-band noise terms in V rms.

    bands holds a sum_by_kind result at the integrator output for each sub-band
    of the signal band, and white one over the white band of the parameters.
    """
    gains = band_gains(parameters)
    if len(bands) != len(gains):
        raise NoiseError(f"{len(bands)} sub-bands of totals but {len(gains)} noise gains")
    cs1 = parameters["cs1_pf"] * 1e-12
    ctrim = parameters["ctrim_pf"] * 1e-12
    kt = BOLTZMANN * parameters["temp_k"]

    # Charge from the OTA input noise is taken by Cs1 and the trim array together
    # in phase 2, so it reaches the input scaled by (Cs1 + Ctrim)/Cs1.
    input_factor = (cs1 + ctrim) / cs1

    ota_power = sum((band["thermal"] ** 2 + band["flicker"] ** 2 + band["other"] ** 2) / gain2
                    for band, gain2 in zip(bands, gains))
    gate_power = sum(band["gate"] ** 2 / gain2 for band, gain2 in zip(bands, gains))
    ota_band = math.sqrt(ota_power) * input_factor
    gate_band = math.sqrt(gate_power) * input_factor

    density = (white["thermal"] ** 2 + white["other"] ** 2) / parameters["white_band_hz"]
    density /= parameters["white_noise_gain"] ** 2
    fcl = parameters["fcl_mhz"] * 1e6
    ota_sampled = math.sqrt(density * (math.pi / 2) * fcl / osr) * input_factor

    ktc = math.sqrt(4 * kt / (cs1 * osr))
    trim_ktc = math.sqrt(4 * kt * ctrim / (cs1 * cs1 * osr))

    total = math.sqrt(ota_band ** 2 + ota_sampled ** 2 + ktc ** 2 + trim_ktc ** 2)
    return {
        "ota_band": ota_band,
        "ota_sampled": ota_sampled,
        "ktc": ktc,
        "trim_ktc": trim_ktc,
        "gate_band": gate_band,
        "input_factor": input_factor,
        "density": math.sqrt(density),
        "total": total,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder of the noise bench (default: $SIGNOFF_DIR)")
    parser.add_argument("--instance", default=INSTANCE, help="instance of the first integrator in the deck")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no folder given and SIGNOFF_DIR is not set")

    try:
        parameters = read_parameters(os.path.join(folder, LOG_FILE))
        band_entries = [read_totals(os.path.join(folder, BAND_FILE.format(k)))
                        for k in range(1, int(parameters["bands"]) + 1)]
        white_entries = read_totals(os.path.join(folder, WHITE_FILE))
        bands = [sum_by_kind(entries, arguments.instance) for entries in band_entries]
        white = sum_by_kind(white_entries, arguments.instance)
        terms = estimate(bands, white, parameters)
        largest, largest_value = largest_source(band_entries[-1], arguments.instance)
    except NoiseError as error:
        print(f"model.noise: {error}", file=sys.stderr)
        return 1

    micro = {name: value * 1e6 for name, value in terms.items() if name != "input_factor"}
    print("note: OTA1 in band, .noise of its channel, flicker and other sources from 10 Hz to 100 kHz "
          "in half-decade bands, each divided by its own phase 2 noise gain")
    print(f"ota_band_uvrms = {micro['ota_band']:.4g}")
    print("note: OTA1 sampled white noise, its density from .noise over 2 to 3 MHz times (pi/2) f_cl / OSR, "
          "f_cl the unity crossing of the phase 2 loop gain")
    print(f"ota_density_nv = {micro['density'] * 1e3:.4g}")
    print(f"ota_sampled_uvrms = {micro['ota_sampled']:.4g}")
    print("note: kT/C of Cs1 in both phases, 4kT/(Cs1 OSR), Cs1 from a replica of its unit drawings")
    print(f"ktc_uvrms = {micro['ktc']:.4g}")
    print("note: kT/C of the trim array, 4kT Ctrim/(Cs1^2 OSR), Ctrim read from a trim array instance")
    print(f"trim_ktc_uvrms = {micro['trim_ktc']:.4g}")
    print("note: gate tunnelling noise is a charge noise on the virtual ground, sampled once a cycle, "
          "and is printed but left out of the sum")
    print(f"gate_band_uvrms = {micro['gate_band']:.4g}")
    print(f"ota_input_factor = {terms['input_factor']:.4g}")
    print(f"note: largest OTA1 source from 31.6 to 100 kHz is {largest} at {largest_value * 1e6:.3g} uVrms "
          "at the output")
    print(f"input_uvrms = {micro['total']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
