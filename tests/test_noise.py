"""Tests of the noise bench's post script."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from model import noise

ROOT = Path(__file__).resolve().parents[1]

# Output noise totals in V rms, as ngspice prints them for PSP devices
BAND = {
    "n.xdut2.xmin1.nsg13_lv_pmos_idid": 3e-6,
    "n.xdut2.xmin1.nsg13_lv_pmos_flicker": 12e-6,
    "n.xdut2.xmin1.nsg13_lv_pmos_igs": 40e-6,
    "n.xdut2.xmin1.nsg13_lv_pmos_igd": 30e-6,
    "n.xdut2.xmin1.nsg13_lv_pmos_igig": 4e-6,
    "n.xdut2.xmsinkp.nsg13_lv_nmos_idid": 12e-6,
    "r.xdut2.xcsp1.r1_thermal": 1e-6,
    "n.xbias2.xmdiode.nsg13_lv_nmos_idid": 500e-6,
    "n.xtrim2.x0.xpan.nsg13_lv_nmos_idid": 700e-6,
}


def totals_text(sources, duplicate_flicker=True):
    """A noise totals plot as `print all` writes it, device totals included."""
    lines = ["inoise_total = 1.0e-03", f"onoise_total = {1e-3:.10e}"]
    devices = {}
    for name, value in sources.items():
        device = name.rpartition("_")[0]
        devices.setdefault(device, 0.0)
        devices[device] += value * value
    for device, power in devices.items():
        lines.append(f"onoise_total_{device} = {math.sqrt(power):.10e}")
    for name, value in sources.items():
        lines.append(f"onoise_total_{name} = {value:.10e}")
        if duplicate_flicker and name.endswith("_flicker"):
            # PSP's edge flicker source shares the name and is zero here
            lines.append(f"onoise_total_{name} = {0.0:.10e}")
    return "\n".join(lines) + "\n"


PARAMETERS = {
    "bands": 2,
    "band1_gain2": 16.0,
    "band2_gain2": 4.0,
    "white_noise_gain": 2.0,
    "white_band_hz": 1e6,
    "fcl_mhz": 40.0,
    "cs1_pf": 2.5,
    "ctrim_pf": 0.25,
    "temp_k": 300.0,
}


def write_run(folder, band=BAND, white=BAND, parameters=PARAMETERS):
    (folder / "noise_band1.txt").write_text(totals_text(band))
    (folder / "noise_band2.txt").write_text(totals_text(band))
    (folder / "noise_white.txt").write_text(totals_text(white))
    log = ["note: estimate from .noise and kT/C"]
    log += [f"{name} = {value}" for name, value in parameters.items()]
    (folder / "run.log").write_text("\n".join(log) + "\n")


def printed(output):
    values = {}
    for line in output.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name] = float(value)
    return values


# Sums by kind

def test_sum_by_kind_known_total(tmp_path):
    path = tmp_path / "band.txt"
    path.write_text(totals_text(BAND))
    kinds = noise.sum_by_kind(noise.read_totals(path))

    assert kinds["thermal"] == pytest.approx(math.sqrt(3e-6 ** 2 + 4e-6 ** 2 + 12e-6 ** 2), rel=1e-9)
    assert kinds["flicker"] == pytest.approx(12e-6, rel=1e-9)
    assert kinds["gate"] == pytest.approx(50e-6, rel=1e-9)
    assert kinds["other"] == pytest.approx(1e-6, rel=1e-9)


def test_device_totals_and_other_instances_are_left_out(tmp_path):
    path = tmp_path / "band.txt"
    path.write_text(totals_text(BAND))
    kinds = noise.sum_by_kind(noise.read_totals(path))
    everything = math.sqrt(sum(value * value for value in kinds.values()))
    # twice the sum if device totals counted, far more if the bias or trim array did
    assert everything == pytest.approx(math.sqrt(13e-6 ** 2 + 12e-6 ** 2 + 50e-6 ** 2 + 1e-6 ** 2), rel=1e-9)


def test_shared_flicker_names_both_count(tmp_path):
    path = tmp_path / "band.txt"
    text = totals_text(BAND, duplicate_flicker=False)
    text += "onoise_total_n.xdut2.xmin1.nsg13_lv_pmos_flicker = 5.0e-06\n"
    path.write_text(text)
    kinds = noise.sum_by_kind(noise.read_totals(path))
    assert kinds["flicker"] == pytest.approx(13e-6, rel=1e-9)


@pytest.mark.parametrize("order", [(1e-6, 9e-6), (9e-6, 1e-6)])
def test_largest_source_in_both_orders(tmp_path, order):
    first, second = order
    sources = {
        "n.xdut2.xma.nsg13_lv_pmos_idid": first,
        "n.xdut2.xmb.nsg13_lv_pmos_idid": second,
        "n.xdut2.xma.nsg13_lv_pmos_igs": 50e-6,
    }
    path = tmp_path / "band.txt"
    path.write_text(totals_text(sources))
    name, value = noise.largest_source(noise.read_totals(path))
    assert value == max(order)
    assert name == ("n.xdut2.xmb.nsg13_lv_pmos_idid" if second > first else "n.xdut2.xma.nsg13_lv_pmos_idid")


# Estimate

def test_estimate_terms():
    low = {"thermal": 4e-6, "flicker": 12e-6, "gate": 40e-6, "other": 0.0}
    high = {"thermal": 4e-6, "flicker": 3e-6, "gate": 10e-6, "other": 0.0}
    white = {"thermal": 20e-6, "flicker": 5e-6, "gate": 1e-6, "other": 0.0}
    terms = noise.estimate([low, high], white, PARAMETERS)

    # each sub-band divided by its own noise gain, 4 and 2
    factor = 2.75 / 2.5
    expected = math.sqrt((16e-6 + 144e-6) * 1e-6 / 16 + 25e-12 / 4) * factor
    assert terms["ota_band"] == pytest.approx(expected)
    assert terms["gate_band"] == pytest.approx(math.sqrt(1600e-12 / 16 + 100e-12 / 4) * factor)
    density = (20e-6 / 2.0) ** 2 / 1e6
    assert terms["ota_sampled"] == pytest.approx(math.sqrt(density * math.pi / 2 * 40e6 / 64) * factor)
    kt = 1.380649e-23 * 300.0
    assert terms["ktc"] == pytest.approx(math.sqrt(4 * kt / (2.5e-12 * 64)))
    # 4kT Ctrim/(Cs1^2 OSR) at these values is about 3.22 uVrms
    assert terms["trim_ktc"] == pytest.approx(3.2179e-6, rel=1e-3)
    assert terms["total"] == pytest.approx(math.sqrt(
        terms["ota_band"] ** 2 + terms["ota_sampled"] ** 2 + terms["ktc"] ** 2 + terms["trim_ktc"] ** 2))


def test_main_prints_every_term(tmp_path, capsys):
    write_run(tmp_path)
    assert noise.main([str(tmp_path)]) == 0
    values = printed(capsys.readouterr().out)
    for name in ("ota_band_uvrms", "ota_sampled_uvrms", "ktc_uvrms", "trim_ktc_uvrms", "input_uvrms"):
        assert name in values
    assert values["input_uvrms"] == pytest.approx(math.sqrt(
        values["ota_band_uvrms"] ** 2 + values["ota_sampled_uvrms"] ** 2
        + values["ktc_uvrms"] ** 2 + values["trim_ktc_uvrms"] ** 2), rel=1e-3)


# Bad input

def test_missing_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "noise_white.txt").unlink()
    result = subprocess.run([sys.executable, "-m", "model.noise", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "input_uvrms" not in result.stdout


def test_empty_file_fails(tmp_path):
    path = tmp_path / "band.txt"
    path.write_text("\n")
    with pytest.raises(noise.NoiseError, match="empty"):
        noise.read_totals(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "band.txt"
    path.write_text(totals_text(BAND).replace("= 3.0000000000e-06", "= 3.0e-0#6"))
    with pytest.raises(noise.NoiseError, match="non-numeric"):
        noise.read_totals(path)


def test_truncated_line_fails(tmp_path):
    path = tmp_path / "band.txt"
    path.write_text(totals_text(BAND) + "onoise_total_n.xdut2.xmin2.nsg13_lv_pmos_id\n")
    with pytest.raises(noise.NoiseError, match="not a 'name = value' line"):
        noise.read_totals(path)


def test_instance_without_sources_fails(tmp_path):
    path = tmp_path / "band.txt"
    path.write_text(totals_text(BAND))
    with pytest.raises(noise.NoiseError, match="no noise source of instance xdut1"):
        noise.sum_by_kind(noise.read_totals(path), "xdut1")


def test_band_count_mismatch_fails():
    band = {"thermal": 4e-6, "flicker": 3e-6, "gate": 10e-6, "other": 0.0}
    with pytest.raises(noise.NoiseError, match="sub-bands"):
        noise.estimate([band], band, PARAMETERS)


def test_missing_band_gain_fails(tmp_path):
    parameters = dict(PARAMETERS)
    del parameters["band2_gain2"]
    write_run(tmp_path, parameters=parameters)
    assert noise.main([str(tmp_path)]) == 1


def test_missing_parameter_fails(tmp_path):
    parameters = dict(PARAMETERS)
    del parameters["fcl_mhz"]
    write_run(tmp_path, parameters=parameters)
    assert noise.main([str(tmp_path)]) == 1
