import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "merge_fingers", Path(__file__).resolve().parent.parent / "scripts" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

HEADER = ".subckt cell A B C VDD VSS\n"


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def params(fields):
    return dict(field.split("=") for field in fields[6:])


def test_parallel_fingers_become_one_device():
    lines = [HEADER,
             "X1 A B C VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0\n",
             "X2 C B A VSS sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=10u l=1u pre_layout=0\n",
             "Cw0 A B 1e-15\n",
             ".ends\n"]
    merged, before, after = merge_fingers.merge(lines)
    assert (before, after) == (2, 1)
    (fields,) = devices(merged)
    assert fields[1:6] == ["A", "B", "C", "VSS", "sg13_lv_nmos"]
    values = params(fields)
    assert values["ng"] == "2"
    assert values["w"] == "20u" and values["l"] == "1u"
    # X2 runs from C to A, so its source area counts on A's side
    assert values["ad"] == "5p" and values["as"] == "5p"
    assert values["pd"] == "14u" and values["ps"] == "14u"
    assert values["pre_layout"] == "0"
    assert "Cw0 A B 1e-15\n" in merged


def test_fingers_on_other_nets_or_sizes_stay_apart():
    lines = [HEADER,
             "X1 A B C VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u\n",
             "X2 A VDD C VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u\n",
             "X3 A B C VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u\n",
             "X4 A B C VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=2u\n",
             "X5 A B C VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=1u\n",
             ".ends\n"]
    merged, before, after = merge_fingers.merge(lines)
    assert (before, after) == (5, 5)
    assert all(params(fields)["ng"] == "1" for fields in devices(merged))


def test_multi_finger_input_keeps_its_count():
    lines = [HEADER,
             "X1 A B C VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=20u l=1u ng=2\n",
             "X2 A B C VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u\n",
             ".ends\n"]
    merged, _, after = merge_fingers.merge(lines)
    assert after == 1
    values = params(devices(merged)[0])
    assert values["ng"] == "3" and values["w"] == "30u"


@pytest.mark.parametrize("lines", [
    [HEADER, "X1 A B C VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u l=1u\n", ".ends\n"],
    [HEADER, "X1 A B C VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=ten l=1u\n", ".ends\n"],
    [HEADER, "X1 A B C VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u\n"],
    [HEADER, "Cw0 A B 1e-15\n", ".ends\n"],
    [],
])
def test_garbled_or_empty_netlist_fails(lines):
    with pytest.raises(ValueError):
        merge_fingers.merge(lines)


def test_command_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SystemExit):
        merge_fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")])
