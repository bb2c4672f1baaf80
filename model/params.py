"""Loop parameters of the Yards model, from params.json or for the ideal loop."""

import dataclasses
import json
import math
import os

import numpy as np

from model.transfer import Transfer, fit as fit_transfer

TRIM_BITS = 6
TRIM_UNIT_V = 0.128 / 63

# cmim in the kit's typical corner: CJ (cap_carea) 1.5 fF/um^2 and CJSW 40 aF/um,
# from cornerCAP.lib and the cmim_core model in capacitors_mod.lib
CMIM_AREA_F = 1.5e-15
CMIM_PERIMETER_F = 40e-18

# Squares drawn in cells/integ1.sp and cells/integ2.sp, side in um, and their count per side
CS1 = (20.35, 4)
CI1 = (20.35, 12)
CG = (1.4, 4)
CS2 = (18.2, 1)
CI2 = (25.8, 1)
CD2 = (15.75, 1)

NUMBERS = ("vref", "a1", "g", "a2", "b2", "offset_v", "ota1_gain", "ota2_gain",
           "comparator_offset_v", "comparator_hysteresis_v", "cs1_f")
TRANSFER_KEYS = ("v1", "step", "update", "sample_error")
KEYS = ("corner", "seed", "sample", "trim_bit_v", "noise_vrms", "transfer") + NUMBERS
POSITIVE = ("vref", "a1", "a2", "b2", "ota1_gain", "ota2_gain")
NOT_NEGATIVE = ("g", "comparator_hysteresis_v", "cs1_f")


@dataclasses.dataclass(frozen=True)
class Params:
    corner: str
    seed: int | None
    sample: bool
    vref: float
    a1: float
    g: float
    a2: float
    b2: float
    trim_bit_v: tuple
    offset_v: float
    ota1_gain: float
    ota2_gain: float
    comparator_offset_v: float
    comparator_hysteresis_v: float
    noise_vrms: float | None
    cs1_f: float
    transfer: Transfer | None


def cmim_f(side_um, count):
    return count * (CMIM_AREA_F * side_um ** 2 + CMIM_PERIMETER_F * 4 * side_um)


def ideal(**overrides):
    """The ideal loop with the netlist's capacitor ratios.

    At code 32 the trim array itself adds half a unit (32 units of one sign
    against 31 of the other), so that is the ideal loop's offset. cs1_f = 0
    leaves the references without droop, and infinite gains leave no leak.
    """
    base = Params(
        corner="ideal",
        seed=None,
        sample=False,
        vref=0.4,
        a1=1.0 / 3.0,
        g=cmim_f(*CG) / cmim_f(*CI1),
        a2=cmim_f(*CS2) / cmim_f(*CI2),
        b2=cmim_f(*CD2) / cmim_f(*CS2),
        trim_bit_v=tuple(TRIM_UNIT_V * 2 ** bit for bit in range(TRIM_BITS)),
        offset_v=TRIM_UNIT_V / 2,
        ota1_gain=math.inf,
        ota2_gain=math.inf,
        comparator_offset_v=0.0,
        comparator_hysteresis_v=0.0,
        noise_vrms=0.0,
        cs1_f=0.0,
        transfer=None,
    )
    return dataclasses.replace(base, **overrides)


def _number(data, key):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{key} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{key} is not finite: {value}")
    return float(value)


def _numbers(data, key, length=None):
    values = data[key]
    if not isinstance(values, list) or (length is not None and len(values) != length):
        size = "a list" if length is None else f"a list of {length} numbers"
        raise ValueError(f"{key} must be {size}, got {values!r:.80}")
    return [_number({f"{key}[{index}]": value}, f"{key}[{index}]") for index, value in enumerate(values)]


def load(path):
    """Params from a params.json that model/blocks.py wrote. Every key is required."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, encoding="utf-8") as handle:
        try:
            data = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise ValueError(f"{path}: the top level must be an object")

    missing = [key for key in KEYS if key not in data]
    unknown = [key for key in data if key not in KEYS]
    if missing:
        raise ValueError(f"{path}: missing key(s) {', '.join(missing)}")
    if unknown:
        raise ValueError(f"{path}: unknown key(s) {', '.join(unknown)}")

    try:
        return _params(data)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def _params(data):
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ValueError(f"corner must be a non-empty string, got {data['corner']!r}")
    seed = data["seed"]
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int)):
        raise ValueError(f"seed must be an integer or null, got {seed!r}")
    if not isinstance(data["sample"], bool):
        raise ValueError(f"sample must be true or false, got {data['sample']!r}")

    numbers = {key: _number(data, key) for key in NUMBERS}
    for key in POSITIVE:
        if numbers[key] <= 0:
            raise ValueError(f"{key} must be positive, got {numbers[key]}")
    for key in NOT_NEGATIVE:
        if numbers[key] < 0:
            raise ValueError(f"{key} must not be negative, got {numbers[key]}")
    trim_bit_v = _numbers(data, "trim_bit_v", TRIM_BITS)
    if any(value <= 0 for value in trim_bit_v):
        raise ValueError(f"trim_bit_v must be positive, got {trim_bit_v}")

    # Settling and noise may be left out only at a mismatch sample
    noise = data["noise_vrms"]
    if noise is None:
        if not data["sample"]:
            raise ValueError("noise_vrms is null, which only a mismatch sample may leave it")
    else:
        noise = _number(data, "noise_vrms")
        if noise < 0:
            raise ValueError(f"noise_vrms must not be negative, got {noise}")

    grid = data["transfer"]
    settling = None
    if grid is None:
        if not data["sample"]:
            raise ValueError("transfer is null, which only a mismatch sample may leave it")
    else:
        if not isinstance(grid, dict):
            raise ValueError(f"transfer must be an object or null, got {grid!r:.80}")
        keys = sorted(grid)
        if keys != sorted(TRANSFER_KEYS):
            raise ValueError(f"transfer must hold exactly {', '.join(TRANSFER_KEYS)}, got {', '.join(keys)}")
        lists = {key: _numbers({f"transfer {key}": grid[key]}, f"transfer {key}") for key in TRANSFER_KEYS}
        lengths = {key: len(values) for key, values in lists.items()}
        if len(set(lengths.values())) != 1:
            raise ValueError("transfer lists differ in length: "
                             + ", ".join(f"{key} {length}" for key, length in lengths.items()))
        settling = fit_transfer(*(np.array(lists[key]) for key in TRANSFER_KEYS), a1=numbers["a1"])

    return Params(
        corner=data["corner"],
        seed=seed,
        sample=data["sample"],
        trim_bit_v=tuple(trim_bit_v),
        noise_vrms=noise,
        transfer=settling,
        **numbers,
    )
