# Production trim tests

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "trim" / "cultrim_trim.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(SCRIPT.parent))

import cultrim_trim as ct  # noqa: E402

OFFSET_READING = 0.040


def detector(amplitude, offset=0.6):
    """Pin voltages whose 2 (ATR - ATD) is the given amplitude."""
    return lambda code: (offset, offset + amplitude(code) / 2)


def counted(read):
    codes = []

    def wrapped(code):
        codes.append(code)
        return read(code)
    return wrapped, codes


def linear(code):
    return 0.25 + 0.025 * code


# Known curve
def test_known_curve_picks_code_6():
    read, codes = counted(detector(linear))
    code, reads = ct.trim(read)
    assert code == 6
    assert codes[:2] == [15, 0]
    assert len(codes) == len(set(codes)) <= 6
    assert dict(reads)[6] == pytest.approx(0.400)


def test_reading_is_twice_the_pin_difference():
    # The pin difference alone would settle on code 14 of this curve
    code, _ = ct.trim(detector(lambda c: 0.10 + 0.05 * c))
    assert code == 6


def test_swapped_pins_fail():
    swapped = lambda code: tuple(reversed(detector(linear)(code)))
    with pytest.raises(ct.TrimError):
        ct.trim(swapped)


# Approach from above and below
def bent(code):
    return 0.28 + 0.03 * code - 0.0004 * code * code


@pytest.mark.parametrize("target, expected", [
    (0.415, 5),    # upper nearer, last read below
    (0.400, 4),    # lower nearer, last read below
    (0.390, 4),    # upper nearer, last read above
    (0.370, 3),    # lower nearer, last read above
])
def test_nearer_bracketing_code(target, expected):
    code, _ = ct.trim(detector(bent), target=target)
    assert code == expected


def test_target_within_half_step_above_top_code():
    code, reads = ct.trim(detector(linear), target=0.625 + 0.012)
    assert code == 15
    assert [c for c, _ in reads] == [15, 0, 14]
    with pytest.raises(ct.BracketError):
        ct.trim(detector(linear), target=0.625 + 0.013)


def test_target_within_half_step_below_code_0():
    code, _ = ct.trim(detector(linear), target=0.25 - 0.012)
    assert code == 0
    with pytest.raises(ct.BracketError):
        ct.trim(detector(linear), target=0.25 - 0.013)


def test_reads_never_repeat():
    for target in [0.25 + 0.025 * k / 4 for k in range(61)]:
        read, codes = counted(detector(linear))
        ct.trim(read, target=target)
        assert codes[:2] == [15, 0]
        assert len(codes) == len(set(codes)) <= 6


# Missing and garbled readings
@pytest.mark.parametrize("bad", [None, (0.6, None), (0.6,), "0.6 0.8"])
def test_missing_reading_fails(bad):
    read = lambda code: bad if code == 8 else detector(linear)(code)
    with pytest.raises(ct.ReadingError):
        ct.trim(read)


@pytest.mark.parametrize("bad", ["0.8x", "", math.nan, math.inf, -math.inf, True])
def test_garbled_reading_fails(bad):
    read = lambda code: (0.6, bad) if code == 8 else detector(linear)(code)
    with pytest.raises(ct.ReadingError):
        ct.trim(read)


# Dead resonator and unreachable target
def test_flat_at_offset_fails():
    flat = detector(lambda code: OFFSET_READING + 0.001 * (code % 3))
    with pytest.raises(ct.DeadResonatorError):
        ct.trim(flat)
    with pytest.raises(ct.DeadResonatorError):
        ct.trim(detector(lambda code: OFFSET_READING + 0.019 * (code == 15)))


@pytest.mark.parametrize("bottom, top", [(0.040, 0.059), (0.059, 0.040)])
def test_dead_in_either_order(bottom, top):
    ends = detector(lambda code: top if code == 15 else bottom)
    with pytest.raises(ct.DeadResonatorError):
        ct.trim(ends)


def test_dead_check_reads_only_the_ends():
    read, codes = counted(detector(lambda code: OFFSET_READING))
    with pytest.raises(ct.DeadResonatorError):
        ct.trim(read)
    assert codes == [15, 0]


def test_top_code_just_clear_of_code_0_is_not_dead():
    weak = detector(lambda code: OFFSET_READING + 0.0014 * code)
    with pytest.raises(ct.BracketError):
        ct.trim(weak)


def test_maximum_below_target_fails():
    with pytest.raises(ct.BracketError):
        ct.trim(detector(lambda code: 0.10 + 0.015 * code))


def test_minimum_above_target_fails():
    with pytest.raises(ct.BracketError):
        ct.trim(detector(lambda code: 0.45 + 0.015 * code))


# Command line
def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), "--readings", str(path)],
                          capture_output=True, text=True, timeout=60)


def test_command_line_good_file():
    result = run(CASES / "trim_good.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "code = 6"


@pytest.mark.parametrize("name", ["trim_garbled.txt", "trim_missing.txt", "trim_dead.txt"])
def test_command_line_bad_file(name):
    result = run(CASES / name)
    assert result.returncode == 1
    assert "code =" not in result.stdout
    assert result.stderr.startswith("cultrim_trim: ")


def test_command_line_no_file(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode == 1


# Reader command
def run_reader(mode):
    command = f"tclsh {CASES / 'reader.tcl'} {mode}"
    return subprocess.run([sys.executable, str(SCRIPT), "--reader", command],
                          capture_output=True, text=True, timeout=60)


def test_reader_command_good():
    result = run_reader("good")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "code = 6"
    assert "setting code 15" in result.stdout


@pytest.mark.parametrize("mode", ["garbled", "fields", "silent", "failing"])
def test_reader_command_bad(mode):
    result = run_reader(mode)
    assert result.returncode == 1
    assert "code =" not in result.stdout
    assert result.stderr.startswith("cultrim_trim: ")


def test_reader_command_missing():
    result = subprocess.run([sys.executable, str(SCRIPT), "--reader", "absent-reader-command"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "code =" not in result.stdout


def test_reader_and_file_exclusive():
    result = subprocess.run([sys.executable, str(SCRIPT), "--reader", "true",
                             "--readings", str(CASES / "trim_good.txt")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
