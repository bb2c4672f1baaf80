"""Block simulations of the model bench, and the params.json the model reads."""

import dataclasses
import json
import math
import os
import re
import subprocess

import numpy as np

from model import noise, params, transfer
from model.measure import MeasureError, clock_edges, input_step, read_table, sample, time_average
from model.settle import EDGE_GUARD, sampling_instants

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = "ihp-sg13g2"
TRIM_BITS = 6
PARAMS_FILE = "params.json"
LOG_FILE = "run.log"

# Every deck of a mismatch sample gets a seed of its own, so that no two decks
# repeat one stream of draws in their netlist order.
DECK_SEEDS = {"charge": 0, "comparator": 1, "noise": 2, "grid": 3}
SEED_STRIDE = 8

KEYS = ("corner", "seed", "sample", "vref", "a1", "g", "a2", "b2", "trim_bit_v", "offset_v",
        "ota1_gain", "ota2_gain", "comparator_offset_v", "comparator_hysteresis_v",
        "noise_vrms", "cs1_f", "transfer")
TRANSFER_KEYS = ("v1", "step", "update", "sample_error")

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
_LOG_FAULTS = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\bfailed!"),
    re.compile(r"has exceeded"),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
)


class BlockError(Exception):
    pass


# Environment

@dataclasses.dataclass(frozen=True)
class Environment:
    folder: str
    header: str
    netlist: str
    corner: str
    vdd: float
    vcm: float
    vref: float
    seed: int | None

    @property
    def sample(self):
        return self.seed is not None


def _positive(environ, name):
    text = environ.get(name, "")
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"{name} must be a number, got '{text}'") from None
    if not math.isfinite(value) or value <= 0:
        raise BlockError(f"{name} must be positive, got {text}")
    return value


def environment(environ=None):
    """The run's settings from signoff's SIGNOFF_ variables.

    A mismatch sample is told by SIGNOFF_SEED, which is empty at a corner. The
    header must agree: at a sample it loads the kit's mismatch sections.
    """
    environ = os.environ if environ is None else environ
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                 "SIGNOFF_VDD", "SIGNOFF_VCM", "SIGNOFF_VREF") if not environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set; the model bench runs under signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(environ[name]):
            raise BlockError(f"{name}: no such file {environ[name]}")
    if not os.path.isdir(environ["SIGNOFF_DIR"]):
        raise BlockError(f"SIGNOFF_DIR: no such folder {environ['SIGNOFF_DIR']}")

    seed_text = environ.get("SIGNOFF_SEED", "").strip()
    seed = None
    if seed_text:
        if not seed_text.isdigit():
            raise BlockError(f"SIGNOFF_SEED must be a whole number or empty, got '{seed_text}'")
        seed = int(seed_text)
    with open(environ["SIGNOFF_HEADER"], encoding="utf-8") as handle:
        header = handle.read()
    mismatch = re.search(r"^\s*\.lib\s+\S+\s+\S+_mismatch\s*$", header, re.IGNORECASE | re.MULTILINE)
    if (seed is not None) != bool(mismatch):
        raise BlockError("SIGNOFF_SEED and the header's mismatch sections disagree: "
                         f"seed '{seed_text}', mismatch sections {'present' if mismatch else 'absent'}")

    return Environment(
        folder=os.path.abspath(environ["SIGNOFF_DIR"]),
        header=os.path.abspath(environ["SIGNOFF_HEADER"]),
        netlist=os.path.abspath(environ["SIGNOFF_NETLIST"]),
        corner=environ["SIGNOFF_CORNER"],
        vdd=_positive(environ, "SIGNOFF_VDD"),
        vcm=_positive(environ, "SIGNOFF_VCM"),
        vref=_positive(environ, "SIGNOFF_VREF"),
        seed=seed,
    )


# Decks

def expand_deck(path, env, root=ROOT, depth=0):
    """Deck text with $ROOT includes written in place and the header and netlist
    includes pointed at this run's files."""
    if depth > 4:
        raise BlockError(f"{path}: includes nested too deep")
    if not os.path.isfile(path):
        raise BlockError(f"{path}: no such file")
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    out = []
    for line in lines:
        match = _INCLUDE.match(line)
        target = match.group(1) if match else None
        if target and target.startswith("$ROOT/"):
            out += expand_deck(os.path.join(root, target[len("$ROOT/"):]), env, root, depth + 1)
        elif target == "$SIGNOFF_HEADER":
            out.append(f".include {env.header}")
        elif target == "$SIGNOFF_NETLIST":
            out.append(f".include {env.netlist}")
        else:
            out.append(line.replace("$ROOT", root))
    leftover = [line for line in out if "$SIGNOFF_" in line]
    if leftover:
        raise BlockError(f"{path}: unresolved '{leftover[0].strip()}'")
    return out


def spiceinit(pdk_root=None):
    """The kit's OSDI lines with their paths resolved, and one thread."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BlockError("PDK_ROOT is not set")
    path = os.path.join(pdk_root, KIT, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(path):
        raise BlockError(f"{path}: no such file")
    with open(path, encoding="utf-8") as handle:
        osdi = [line.strip().replace("$PDK_ROOT", pdk_root).replace("$PDK", KIT)
                for line in handle if line.strip().startswith("osdi")]
    if not osdi:
        raise BlockError(f"{path}: no osdi lines")
    return "\n".join(osdi + ["set num_threads=1"]) + "\n"


def write_deck(name, env, parameters=None, folder=None):
    """Write benches/model_NAME.sp for this run into a folder of its own and return
    that folder. parameters replace the deck's own .param values."""
    deck = os.path.join(ROOT, "benches", f"model_{name}.sp")
    lines = expand_deck(deck, env)
    if parameters:
        lines = set_parameters(lines, parameters, deck)
    if env.sample:
        # ngspice keeps the first seed option it reads, so this one goes above the header
        lines.insert(1, f".option seed={env.seed * SEED_STRIDE + DECK_SEEDS[name]}")
    folder = os.path.join(env.folder, folder or name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    return folder


def check_log(text, where):
    for number, line in enumerate(text.splitlines(), 1):
        if any(pattern.search(line) for pattern in _LOG_FAULTS):
            raise BlockError(f"{where}:{number}: {line.strip()}")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not re.match(r"^ngspice-\S+ done$", lines[-1]):
        raise BlockError(f"{where}: ngspice did not finish")


def read_log(folder, name=LOG_FILE):
    """The checked ngspice log of a deck's folder."""
    log = os.path.join(folder, name)
    if not os.path.isfile(log):
        raise BlockError(f"{log}: no such file")
    with open(log, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    check_log(text, log)
    return text


def run_ngspice(folder, deck, log=LOG_FILE):
    """Run ngspice in batch on a deck in its folder, with the kit's OSDI models and
    one thread, and return the checked log's text."""
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write(spiceinit())
    with open(os.path.join(folder, log), "w", encoding="utf-8") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=dict(os.environ, PDK=KIT)).returncode
    if status != 0:
        raise BlockError(f"{os.path.join(folder, log)}: ngspice exited with {status}")
    return read_log(folder, log)


def run_deck(name, env, parameters=None, folder=None):
    """Run one block deck with ngspice and return its folder."""
    folder = write_deck(name, env, parameters, folder)
    run_ngspice(folder, "run.sp")
    return folder


def table_results(folder, data, columns, compute):
    """compute() of a deck's table, with any reading error named by its folder."""
    try:
        return compute(read_table(os.path.join(folder, data), columns))
    except (MeasureError, BlockError) as error:
        raise BlockError(f"{folder}: {error}") from None


def parse_figures(text, names, where="log"):
    """Values of the echoed 'name = number' lines. Each name must appear exactly once
    with a finite number."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise BlockError(f"{where}: {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BlockError(f"{where}: {name} is not a number: '{line.strip()}'") from None
        if not math.isfinite(value):
            raise BlockError(f"{where}: {name} is not finite: '{line.strip()}'")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{where}: no {', '.join(missing)}")
    return found


def set_parameters(lines, values, where):
    """Replace the deck's own '.param NAME=...' line of each given name."""
    lines = list(lines)
    for name, value in values.items():
        pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=", re.IGNORECASE)
        hits = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(hits) != 1:
            raise BlockError(f"{where}: {len(hits)} '.param {name}=' lines, 1 expected")
        lines[hits[0]] = f".param {name}={value:.9g}"
    return lines


# Cycle reads

def cycle_edges(table, count, first=None, period=None):
    """Rising clock edges of the first `count` cycles, checked against the deck's timing."""
    rising, _ = clock_edges(table["time"], table["clk"])
    if rising.size < count:
        raise BlockError(f"{rising.size} rising clock edges, at least {count} needed")
    step = float(np.median(np.diff(rising)))
    if period is not None and abs(step - period) > 1e-3 * period:
        raise BlockError(f"clock period {step:.6g} s, {period:.6g} s expected")
    if first is not None and abs(rising[0] - first) > 0.02 * step:
        raise BlockError(f"first rising edge at {rising[0]:.6g} s, {first:.6g} s expected")
    return rising[:count], step


def abba(values):
    """First minus middle two plus last, which cancels a constant and a linear drift."""
    values = np.asarray(values, dtype=float)
    if values.shape != (4,):
        raise BlockError(f"an A-B-B-A read needs 4 values, got {values.size}")
    return float(values[0] - values[1] - values[2] + values[3])


def check_pattern(values, pattern, size, name):
    """Each value must have the planned sign and at least the given size."""
    values = np.asarray(values, dtype=float)
    if values.size != len(pattern) or np.any(np.sign(values) != np.asarray(pattern)) or \
            np.any(np.abs(values) < size):
        raise BlockError(f"{name} over the A-B-B-A cycles is {np.round(values, 6).tolist()}, "
                         f"not the planned signs {list(pattern)} with magnitude {size} or more")


def hold_gain(output, summing, name, spread=0.05):
    """OTA DC gain from its summing node against its output at the end of phase 1.

    While the integrator holds, the summing node sits at the input offset less
    the output over the gain, so the slope of a straight line through the
    cycles' reads is -1/gain.
    """
    output, summing = np.asarray(output, dtype=float), np.asarray(summing, dtype=float)
    if np.ptp(output) < spread:
        raise BlockError(f"{name}: the output spans {np.ptp(output):.4g} V over the reads, "
                         f"at least {spread} V needed")
    basis = np.column_stack([output, np.ones_like(output)])
    (slope, _), _, _, _ = np.linalg.lstsq(basis, summing, rcond=None)
    if not slope < 0:
        raise BlockError(f"{name}: the summing node rises with the output (slope {slope:.4g})")
    return -1.0 / slope


# Charge deck

CHARGE_COLUMNS = ("time", "clk", "vin", "vd", "vsum", "v2d", "iin", "w1", "w2", "wsum", "wy", "vref")
CHARGE_FIGURES = tuple(f"lsb{bit}_mv" for bit in range(TRIM_BITS)) + (
    "ratio", "code0_step_v", "code63_step_v", "stimulus_end_s")
FIRST_EDGE_S = 156.25e-9
PERIOD_S = 78.125e-9
PATTERN = (1, -1, -1, 1)
A2_CYCLES = slice(16, 20)
B2_CYCLES = slice(20, 24)
RESONATOR_CYCLES = slice(54, 58)
CHARGE_CYCLES = 59
OTA1_READS = slice(18, 58)
OTA2_READS = slice(14, 26)

# v1 and v2 are read just before the rising edge, at the end of phase 2 as the trimdac
# bench reads them. The held values and the summing nodes are read near the end of
# phase 1, and the driven v1, v2 and decision a quarter into their phase.
END_LEAD_S = 0.3e-9
HOLD_AT = 0.45
DRIVE_AT = 0.25


def charge_parameters(figures, table):
    """Loop parameters of the first and second integrator from the charge deck."""
    time = table["time"]
    rising, period = cycle_edges(table, CHARGE_CYCLES, FIRST_EDGE_S, PERIOD_S)
    if figures["stimulus_end_s"] >= rising[RESONATOR_CYCLES.start] - 0.3 * period:
        raise BlockError("the trimdac stimulus runs into the resonator cycles")

    # first integrator: a1 and the trim from the trimdac reads
    ratio = figures["ratio"]
    if not 1 < ratio < 10:
        raise BlockError(f"Ci1/Cs1 of {ratio} is not a plausible ratio")
    trim_bit_v = [figures[f"lsb{bit}_mv"] * 1e-3 * 2 ** bit for bit in range(TRIM_BITS)]
    if min(trim_bit_v) <= 0:
        raise BlockError(f"trim steps {trim_bit_v} must all be positive")

    # The pre-trim offset is the input-referred change of v1 at code 0 with bit 5 put
    # back, and at code 63 with bits 0 to 4 taken out. Their mean is used, and half
    # their difference is printed as its spread.
    from_zero = figures["code0_step_v"] * ratio + trim_bit_v[5]
    from_full = figures["code63_step_v"] * ratio - sum(trim_bit_v[:5])

    # resonator: v2 at +d, -d, -d, +d with RES_EN high, read while Cg samples it
    end = sample(time, table["vd"], rising - END_LEAD_S)
    update = np.diff(end)
    v2 = sample(time, table["v2d"], rising[RESONATOR_CYCLES] + DRIVE_AT * period)
    check_pattern(v2, PATTERN, 0.1, "v2")
    g = -abba(update[RESONATOR_CYCLES]) / abba(v2)

    # Cs1 as the input and reference lines see it: the charge through the positive input
    # source over the phase 2 of the input step, less that of the cycles on either side
    step = input_step(time, table["vin"])
    cycle = int(np.searchsorted(rising, step)) - 1
    if not 0 < cycle < CHARGE_CYCLES - 2:
        raise BlockError(f"input step at {step:.6g} s lies outside the read cycles")

    def charge(index):
        start, stop = rising[index] + HOLD_AT * period, rising[index + 1] - 0.03 * period
        return time_average(time, table["iin"], start, stop) * (stop - start)

    swing = sample(time, table["vin"], rising[cycle + 1]) - sample(time, table["vin"], rising[cycle])
    if abs(swing) < 1e-3:
        raise BlockError(f"the input step is only {swing * 1e3:.4g} mV")
    step_charge = charge(cycle) - 0.5 * (charge(cycle - 1) + charge(cycle + 1))
    cs1 = abs(step_charge / (0.5 * swing))

    # second integrator: a2 from its v1, a2 b2 from its decision at the reference
    w2 = sample(time, table["w2"], rising - END_LEAD_S)
    w2_update = np.diff(w2)
    w1 = sample(time, table["w1"], rising + DRIVE_AT * period)
    decision = sample(time, table["wy"], rising + (0.5 + DRIVE_AT) * period)
    reference = sample(time, table["vref"], rising + (0.5 + DRIVE_AT) * period)
    check_pattern(w1[A2_CYCLES], PATTERN, 0.1, "the second integrator's v1")
    check_pattern(decision[B2_CYCLES], PATTERN, 0.9, "the second integrator's decision")
    if np.any(np.abs(w1[B2_CYCLES]) > 1e-6) or np.any(np.abs(decision[A2_CYCLES]) > 1e-6):
        raise BlockError("the second integrator's v1 and decision overlap in the A-B-B-A cycles")
    a2 = abba(w2_update[A2_CYCLES]) / abba(w1[A2_CYCLES])
    b2 = -abba(w2_update[B2_CYCLES]) / abba(decision[B2_CYCLES] * reference[B2_CYCLES]) / a2

    # OTA gains at the end of phase 1
    hold = rising + HOLD_AT * period
    ota1_gain = hold_gain(sample(time, table["vd"], hold[OTA1_READS]),
                          sample(time, table["vsum"], hold[OTA1_READS]), "OTA1")
    ota2_gain = hold_gain(sample(time, table["w2"], hold[OTA2_READS]),
                          sample(time, table["wsum"], hold[OTA2_READS]), "OTA2")

    values = {
        "a1": 1.0 / ratio,
        "trim_bit_v": trim_bit_v,
        "offset_v": 0.5 * (from_zero + from_full),
        "offset_spread_v": 0.5 * abs(from_zero - from_full),
        "g": g,
        "cs1_f": cs1,
        "a2": a2,
        "b2": b2,
        "ota1_gain": ota1_gain,
        "ota2_gain": ota2_gain,
    }
    for name, value in values.items():
        if not np.all(np.isfinite(value)):
            raise BlockError(f"{name} is not finite: {value}")
    for name in ("g", "cs1_f", "a2", "b2", "ota1_gain", "ota2_gain"):
        if values[name] <= 0:
            raise BlockError(f"{name} must be positive, got {values[name]:.6g}")
    return values


def charge_results(folder):
    figures = parse_figures(read_log(folder), CHARGE_FIGURES, os.path.join(folder, LOG_FILE))
    return table_results(folder, "charge.dat", CHARGE_COLUMNS,
                         lambda table: charge_parameters(figures, table))


def run_charge_deck(env):
    """Run the charge deck and return its parameters: a1, trim_bit_v, offset_v, g,
    cs1_f, a2, b2, ota1_gain and ota2_gain, and offset_spread_v."""
    return charge_results(run_deck("charge", env))


# Comparator deck

COMPARATOR_COLUMNS = ("time", "ck", "bit", "held")
COARSE_RAMP = {"up_from": -48e-3, "down_from": 48e-3, "ramp_step": 1e-3, "ramp_cycles": 97}
FINE_STEP_V = 20e-6
FINE_MARGIN_V = 0.1e-3
HOLD_CYCLES = 3


def ramp_trip(levels, decisions, rising, name):
    """The two ramp levels between which the decisions change, (last old, first new).

    The ramp must start on one side and end on the other, with one change only.
    """
    levels, decisions = np.asarray(levels, dtype=float), np.asarray(decisions, dtype=bool)
    changes = np.flatnonzero(decisions[1:] != decisions[:-1])
    if decisions[0] == rising or decisions[-1] != rising or changes.size != 1:
        raise BlockError(f"{name}: the decisions along the ramp are "
                         f"{''.join('1' if bit else '0' for bit in decisions)}, "
                         f"one change from {int(not rising)} to {int(rising)} expected")
    index = int(changes[0]) + 1
    return float(levels[index - 1]), float(levels[index])


def comparator_trips(table, ramp, period=PERIOD_S):
    """Up and down thresholds of one ramp run, each as the pair of levels around it."""
    cycles = 2 * (HOLD_CYCLES + ramp["ramp_cycles"])
    edges, _ = clock_edges(table["time"], table["ck"])
    if edges.size < cycles:
        raise BlockError(f"{edges.size} comparator clock edges, at least {cycles} needed")
    edges = edges[:cycles]
    if abs(edges[0] - FIRST_EDGE_S) > 0.02 * period:
        raise BlockError(f"first comparator clock edge at {edges[0]:.6g} s, {FIRST_EDGE_S:.6g} s expected")
    levels = sample(table["time"], table["held"], edges)
    high = 0.5 * float(np.max(table["bit"]))
    decisions = sample(table["time"], table["bit"], edges + 0.5 * period) > high

    up = slice(HOLD_CYCLES, HOLD_CYCLES + ramp["ramp_cycles"])
    down = slice(2 * HOLD_CYCLES + ramp["ramp_cycles"], cycles)
    if decisions[up.start - 1] or not decisions[down.start - 1]:
        raise BlockError("the comparator did not follow the forced levels before the ramps")
    if np.any(np.diff(levels[up]) <= 0) or np.any(np.diff(levels[down]) >= 0):
        raise BlockError("the held ramp levels are not monotonic")
    return (ramp_trip(levels[up], decisions[up], True, "up ramp"),
            ramp_trip(levels[down], decisions[down], False, "down ramp"))


def fine_ramp(up, down, step=FINE_STEP_V, margin=FINE_MARGIN_V):
    """Ramp parameters that pass each coarse interval in fine steps."""
    width = max(abs(up[1] - up[0]), abs(down[0] - down[1])) + 2 * margin
    return {
        "up_from": min(up) - margin,
        "down_from": max(down) + margin,
        "ramp_step": step,
        "ramp_cycles": int(math.ceil(width / step)) + 1,
    }


def comparator_parameters(up, down):
    """Offset and hysteresis referred to v2, from the fine intervals.

    The comparator decides y = sign(v2 + offset) with its thresholds at -offset
    plus and minus half the hysteresis, so the offset is minus their mean and the
    hysteresis is the full distance between them. At ss_hot the up threshold
    was read 21 uV below the down threshold, so the comparator then leans towards
    a change of decision. The model cannot hold that and takes no hysteresis, and
    the value read is kept for the bench to print.
    """
    rise, fall = 0.5 * (up[0] + up[1]), 0.5 * (down[0] + down[1])
    hysteresis = rise - fall
    return {
        "comparator_offset_v": -0.5 * (rise + fall),
        "comparator_hysteresis_v": max(hysteresis, 0.0),
        "comparator_hysteresis_read_v": hysteresis,
        "comparator_step_v": max(abs(up[1] - up[0]), abs(down[1] - down[0])),
    }


def comparator_results(folder, ramp):
    read_log(folder)
    return table_results(folder, "comparator.dat", COMPARATOR_COLUMNS,
                         lambda table: comparator_trips(table, ramp))


def run_comparator_deck(env):
    """Coarse ramps, then fine ramps around the two thresholds. Both runs have the
    same netlist and seed, so they see one draw."""
    coarse = dict(COARSE_RAMP, hold_cycles=HOLD_CYCLES)
    trips = comparator_results(run_deck("comparator", env, coarse, "comparator_coarse"), coarse)
    fine = dict(fine_ramp(*trips), hold_cycles=HOLD_CYCLES)
    trips = comparator_results(run_deck("comparator", env, fine, "comparator_fine"), fine)
    return comparator_parameters(*trips)


# Noise deck

def noise_results(folder):
    """In-band input-referred noise in V rms and its terms, by model.noise's estimate."""
    read_log(folder)
    try:
        parameters = noise.read_parameters(os.path.join(folder, LOG_FILE))
        bands = [noise.sum_by_kind(noise.read_totals(os.path.join(folder, noise.BAND_FILE.format(band))))
                 for band in range(1, int(parameters["bands"]) + 1)]
        white = noise.sum_by_kind(noise.read_totals(os.path.join(folder, noise.WHITE_FILE)))
        terms = noise.estimate(bands, white, parameters)
    except noise.NoiseError as error:
        raise BlockError(f"{folder}: {error}") from None
    return terms


def run_noise_deck(env):
    return noise_results(run_deck("noise", env))


# Step grid deck

GRID_COLUMNS = ("time", "clk", "ph1e", "y", "vin", "v1", "v2", "vs2")
GRID_FIGURES = ("grid_cycles", "grid_warmup")


def grid_design():
    """The grid that scripts/grid_sequence.py wrote into the stimulus, for the
    netlist's a1."""
    ideal = params.ideal()
    return transfer.design_grid(ideal.a1, ideal.vref)


def grid_transfer(figures, table, vref, design=None):
    """The transfer lists of the grid cycles, and the second integrator's largest v2.

    Each cycle's input is read at the end of its phase 1 and its decision a
    quarter into phase 2. Both must be those of the design. v1 and the second
    integrator's sample are read EDGE_GUARD before phase 1e falls, where
    model.settle reads the sample.
    """
    design = grid_design() if design is None else design
    cycles = design["step"].size
    warmup = int(np.count_nonzero(~design["grid"]))
    if (figures["grid_cycles"], figures["grid_warmup"]) != (cycles, warmup):
        raise BlockError(f"the stimulus has {figures['grid_cycles']:g} cycles after "
                         f"{figures['grid_warmup']:g} of warm-up, the design {cycles} after {warmup}; "
                         "run scripts/grid_sequence.py")
    if abs(vref - transfer.VREF) > 1e-9:
        raise BlockError(f"the grid is designed for vref = {transfer.VREF} V, the corner has {vref} V")

    time = table["time"]
    rising, period = cycle_edges(table, cycles + 1, FIRST_EDGE_S, PERIOD_S)
    _, falling = clock_edges(time, table["clk"])
    after = np.searchsorted(falling, rising)
    if after[-1] >= falling.size:
        raise BlockError("the table ends before the last cycle's phase 1")
    falling = falling[after]
    instants = sampling_instants(time, table["ph1e"], falling, period)

    x = sample(time, table["vin"], falling[:cycles])
    level = sample(time, table["y"], falling[:cycles] + 0.25 * period)
    if np.any(np.abs(level) < 0.25 * float(np.max(np.abs(table["y"])))):
        raise BlockError("a decision is neither high nor low a quarter into phase 2")
    y = np.where(level > 0, 1.0, -1.0)
    if np.any(np.abs(x - design["x"]) > 1e-6) or np.any(y != design["y"]):
        raise BlockError("the driven inputs and decisions are not the design's; run scripts/grid_sequence.py")

    # The falling edge itself kicks v1 by up to 0.1 mV at ss_cold, which read
    # on the edge scattered the updates by 0.016 mV rms instead of 0.006 mV.
    v1 = sample(time, table["v1"], instants - EDGE_GUARD)
    error = sample(time, table["v1"] - table["vs2"], instants[:cycles] - EDGE_GUARD)
    keep = design["grid"]
    lists = {
        "v1": v1[:cycles][keep],
        "step": (x - y * vref)[keep],
        "update": np.diff(v1)[keep],
        "sample_error": error[keep],
    }
    v2_peak = float(np.max(np.abs(sample(time, table["v2"], instants))))
    return {key: [float(value) for value in values] for key, values in lists.items()}, v2_peak


def grid_results(folder, vref):
    figures = parse_figures(read_log(folder), GRID_FIGURES, os.path.join(folder, LOG_FILE))
    return table_results(folder, "grid.dat", GRID_COLUMNS, lambda table: grid_transfer(figures, table, vref))


def run_grid_deck(env):
    """The settling transfer lists of the step grid, and the largest v2 on the way."""
    return grid_results(run_deck("grid", env), env.vref)


# params.json

def params_dict(env, charge, comparator, noise_vrms, lists):
    """The model's parameters with exactly the interface's keys."""
    needed = {"charge deck": (charge, ("a1", "g", "a2", "b2", "trim_bit_v", "offset_v", "ota1_gain",
                                       "ota2_gain", "cs1_f")),
              "comparator deck": (comparator, ("comparator_offset_v", "comparator_hysteresis_v"))}
    for deck, (results, names) in needed.items():
        missing = [name for name in names if name not in results]
        if missing:
            raise BlockError(f"the {deck} gave no {', '.join(missing)}")
    values = {
        "corner": env.corner,
        "seed": env.seed,
        "sample": env.sample,
        "vref": env.vref,
        "a1": charge["a1"],
        "g": charge["g"],
        "a2": charge["a2"],
        "b2": charge["b2"],
        "trim_bit_v": [float(value) for value in charge["trim_bit_v"]],
        "offset_v": charge["offset_v"],
        "ota1_gain": charge["ota1_gain"],
        "ota2_gain": charge["ota2_gain"],
        "comparator_offset_v": comparator["comparator_offset_v"],
        "comparator_hysteresis_v": comparator["comparator_hysteresis_v"],
        "noise_vrms": noise_vrms,
        "cs1_f": charge["cs1_f"],
        "transfer": lists,
    }
    if len(values["trim_bit_v"]) != TRIM_BITS:
        raise BlockError(f"{len(values['trim_bit_v'])} trim steps, {TRIM_BITS} expected")
    for key in ("a1", "g", "a2", "b2", "offset_v", "ota1_gain", "ota2_gain", "comparator_offset_v",
                "comparator_hysteresis_v", "cs1_f"):
        values[key] = float(values[key])
        if not math.isfinite(values[key]):
            raise BlockError(f"{key} is not finite: {values[key]}")
    if noise_vrms is not None:
        values["noise_vrms"] = float(noise_vrms)
        if not math.isfinite(values["noise_vrms"]) or values["noise_vrms"] < 0:
            raise BlockError(f"noise_vrms must be finite and not negative, got {noise_vrms}")
    if lists is not None:
        if sorted(lists) != sorted(TRANSFER_KEYS):
            raise BlockError(f"transfer keys {sorted(lists)}, {list(TRANSFER_KEYS)} expected")
        lists = {key: [float(value) for value in lists[key]] for key in TRANSFER_KEYS}
        if len({len(entries) for entries in lists.values()}) != 1 or not lists["v1"]:
            raise BlockError("transfer lists must be non-empty and of equal length")
        if not all(math.isfinite(value) for entries in lists.values() for value in entries):
            raise BlockError("transfer holds a value that is not finite")
        values["transfer"] = lists
    if list(values) != list(KEYS):
        raise BlockError("params keys out of step with the interface")
    return values


def write_params(path, values):
    with open(path, "w", encoding="utf-8") as handle:
        json.dump(values, handle, indent=1)
        handle.write("\n")
    return path


def simulate_blocks(env, settling=True, noise=True):
    """Run the block decks and return the params.json values and the block figures
    that stay out of it."""
    charge = run_charge_deck(env)
    comparator = run_comparator_deck(env)
    noise_terms = run_noise_deck(env) if noise and not env.sample else None
    lists, v2_peak = run_grid_deck(env) if settling and not env.sample else (None, None)
    values = params_dict(env, charge, comparator, noise_terms and noise_terms["total"], lists)
    extra = {key: value for key, value in {**charge, **comparator}.items() if key not in values}
    if v2_peak is not None:
        extra["grid_v2_peak_v"] = v2_peak
    if noise_terms:
        extra.update({f"noise_{name}": value for name, value in noise_terms.items()})
    return values, extra


def run_blocks(env=None, settling=True, noise=True):
    """Simulate the blocks of this run, write params.json into its folder and return its path.

    env is an Environment, by default from signoff's variables. At a mismatch
    sample the noise and the step grid are always left out and their keys are
    null. Leaving them out at a corner also writes null, which model.params
    accepts only at a sample.
    """
    env = env or environment()
    values, _ = simulate_blocks(env, settling, noise)
    return write_params(os.path.join(env.folder, PARAMS_FILE), values)
