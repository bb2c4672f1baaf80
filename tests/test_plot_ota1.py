import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location(
    "plot_ota1", Path(__file__).resolve().parent.parent / "scripts" / "plot_ota1.py")
plot_ota1 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_ota1)


def write_table(path, columns, unity_hz=1e6):
    """A one-pole loop with 60 dB at DC, 40 points per decade as the bench writes it."""
    frequency = np.logspace(1, 10, 361)
    loop = 1000 / (1 + 1j * frequency * 1000 / unity_hz)
    values = {"frequency": frequency}
    for name in columns[1:]:
        values[name] = 20 * np.log10(abs(loop)) if name.endswith("_db") else np.angle(loop, deg=True)
    lines = [" ".join(columns)]
    lines += [" ".join(f"{values[name][row]:.10e}" for name in columns) for row in range(frequency.size)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_one_pole_loop_has_ninety_degrees(tmp_path):
    table = plot_ota1.read_loop_table(write_table(tmp_path / "ota1_loop.dat", plot_ota1.COLUMNS))
    ugf, margin = plot_ota1.unity_gain(table["frequency"], table["dm1_db"], table["phdm1"])
    assert ugf == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.1)


def test_missing_column_fails(tmp_path):
    columns = tuple(name for name in plot_ota1.COLUMNS if name != "phdm2")
    with pytest.raises(plot_ota1.TableError, match="missing column.*phdm2"):
        plot_ota1.read_loop_table(write_table(tmp_path / "ota1_loop.dat", columns))


def test_missing_table_fails(tmp_path):
    with pytest.raises(plot_ota1.TableError, match="no such file"):
        plot_ota1.read_loop_table(tmp_path / "ota1_loop.dat")


def test_gain_that_never_falls_through_0_db_fails():
    frequency = np.logspace(1, 10, 361)
    with pytest.raises(plot_ota1.TableError, match="never falls"):
        plot_ota1.unity_gain(frequency, np.full(frequency.size, 20.0), np.zeros(frequency.size))


def test_main_fails_on_missing_table(tmp_path):
    missing = tmp_path / "spec" / "ota1" / "tt" / "ota1_loop.dat"
    assert plot_ota1.main([str(missing), "--run", "nowhere", "--output", str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()
