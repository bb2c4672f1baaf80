"""Tests of the trimdac bench's code sequence generator."""

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("trimdac_sequence", ROOT / "scripts" / "trimdac_sequence.py")
sequence = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sequence)


def test_groups_follow_the_warm_up():
    codes, groups, reference = sequence.code_sequence(settle_cycles=4, warmup_groups=1)
    assert codes[:4] == [32] * 4
    assert codes[4:8] == [0, 63, 0, 63]
    assert list(groups) == [5, 4, 3, 2, 1, 0]
    for bit, start in groups.items():
        assert codes[start:start + 6] == [0, 63, 2 ** bit, 63 - 2 ** bit, 0, 63]
    assert codes[reference:] == [63] * sequence.REFERENCE_CYCLES
    assert reference == groups[0] + 6


def test_sources_give_the_code_of_every_cycle():
    codes, _, _ = sequence.code_sequence()
    levels = {}
    for bit in range(sequence.BITS):
        line = sequence.pwl(bit, codes)
        values = re.findall(r"([\d.]+)n \{vdd\*(\d)\}", line)
        levels[bit] = [(float(time), int(level)) for time, level in values]

    for cycle, code in enumerate(codes):
        # Middle of phase 1, well after the 10 ns code delay
        instant = sequence.edge_ns(cycle) + 30.0
        read = 0
        for bit, points in levels.items():
            level = [level for time, level in points if time <= instant][-1]
            read |= level << bit
        assert read == code, f"cycle {cycle}"


def test_reads_bracket_each_cycle():
    _, groups, _ = sequence.code_sequence()
    lines = sequence.step_reads(3, groups[3])
    times = {name: float(time) for name, time in re.findall(r"meas tran (\w+) find vd at=([\d.]+)n", "\n".join(lines))}
    assert len(times) == 12
    for name in "zfucyg":
        assert abs(times[f"{name}b3"] - times[f"{name}a3"] - sequence.PERIOD_NS) < 1e-9
    assert times["ua3"] == sequence.edge_ns(groups[3] + 2) - sequence.READ_LEAD_NS


def test_committed_includes_are_current(tmp_path):
    stimulus, reads = tmp_path / "stimulus.inc", tmp_path / "reads.inc"
    assert sequence.main([str(stimulus), str(reads)]) == 0
    assert stimulus.read_text() == (ROOT / "benches" / "trimdac_stimulus.inc").read_text()
    assert reads.read_text() == (ROOT / "benches" / "trimdac_reads.inc").read_text()
