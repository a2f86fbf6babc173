#!/usr/bin/env python3
# Cultrim production trim

import argparse
import math
import shlex
import subprocess
import sys

CODES = range(16)
TOP_CODE = 15
TARGET = 0.400
DEAD_MARGIN = 0.020


class TrimError(Exception):
    pass


class ReadingError(TrimError):
    pass


class BracketError(TrimError):
    pass


class DeadResonatorError(TrimError):
    pass


def _volts(value, what):
    if value is None:
        raise ReadingError(f"{what} is missing")
    if isinstance(value, bool):
        raise ReadingError(f"{what} is not a number: {value!r}")
    try:
        volts = float(value)
    except (TypeError, ValueError):
        raise ReadingError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(volts):
        raise ReadingError(f"{what} is not finite: {value!r}")
    return volts


def reading(pins, what):
    """Return 2 (ATR - ATD) for one (atd, atr) pair."""
    if pins is None:
        raise ReadingError(f"{what} is missing")
    try:
        atd, atr = pins
    except (TypeError, ValueError):
        raise ReadingError(f"{what} is not an (ATD, ATR) pair: {pins!r}") from None
    return 2.0 * (_volts(atr, f"{what} ATR") - _volts(atd, f"{what} ATD"))


def trim(read, target=TARGET):
    """Search CODE for the reading nearest target.

    Returns (code, reads), where reads lists (code, reading) in read order.
    """
    target = _volts(target, "target")
    cache = {}
    reads = []

    def at(code):
        if code not in cache:
            cache[code] = reading(read(code), f"reading at code {code}")
            reads.append((code, cache[code]))
        return cache[code]

    # Check for a dead resonator
    # Code 0 still runs the base tail, so a live part reads far apart at the
    # two ends, while a stopped one reads its offset at both.
    top = at(TOP_CODE)
    bottom = at(CODES[0])
    if abs(top - bottom) <= DEAD_MARGIN:
        raise DeadResonatorError(
            f"code {TOP_CODE} reads {top:.4f} V, within {DEAD_MARGIN * 1e3:.0f} mV"
            f" of code {CODES[0]} ({bottom:.4f} V)")

    # Accept a target just above the top code
    if top < target:
        step = top - at(TOP_CODE - 1)
        if target - top > step / 2:
            raise BracketError(
                f"target {target:.4f} V lies above code {TOP_CODE} ({top:.4f} V)"
                f" by more than half the last step ({step * 1e3:.1f} mV)")
        return TOP_CODE, reads

    # Accept a target just below code 0
    if bottom >= target:
        step = at(1) - bottom
        if bottom - target > step / 2:
            raise BracketError(
                f"target {target:.4f} V lies below code 0 ({bottom:.4f} V)"
                f" by more than half the first step ({step * 1e3:.1f} mV)")
        return CODES[0], reads

    # Find the lowest code that reaches the target
    low, high = CODES[0] + 1, TOP_CODE
    while low < high:
        middle = (low + high) // 2
        if at(middle) >= target:
            high = middle
        else:
            low = middle + 1
    code = low

    # Keep the nearer bracketing code
    if target - at(code - 1) < at(code) - target:
        code -= 1
    return code, reads


def load_readings(path):
    """Parse a tester file of 'CODE ATD ATR' lines."""
    pins = {}
    with open(path, encoding="ascii") as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            where = f"{path}:{number}"
            if len(fields) != 3:
                raise ReadingError(f"{where}: expected 'CODE ATD ATR', got {line.strip()!r}")
            key = fields[0]
            if not key.isdigit() or int(key) not in CODES:
                raise ReadingError(f"{where}: code {key!r} is not 0 to {TOP_CODE}")
            if int(key) in pins:
                raise ReadingError(f"{where}: second line for code {int(key)}")
            pins[int(key)] = (_volts(fields[1], f"{where} ATD"), _volts(fields[2], f"{where} ATR"))
    if not pins:
        raise ReadingError(f"{path}: no readings")
    return pins


def command_reader(command):
    """Read the pins by running a command with the code appended.

    The command sets the code on the running part, waits, and prints
    'ATD ATR' in volts as its last line.
    """
    words = shlex.split(command)
    if not words:
        raise ReadingError("the reader command is empty")

    def read(code):
        done = subprocess.run(words + [str(code)], capture_output=True, text=True)
        lines = done.stdout.splitlines()
        for line in lines[:-1]:
            print(line, flush=True)
        if done.returncode != 0:
            raise ReadingError(f"reader failed at code {code}: {done.stderr.strip() or 'exit ' + str(done.returncode)}")
        if not lines:
            raise ReadingError(f"reader printed nothing at code {code}")
        fields = lines[-1].split()
        if len(fields) != 2:
            raise ReadingError(f"reader at code {code}: expected 'ATD ATR', got {lines[-1].strip()!r}")
        return (_volts(fields[0], f"reader ATD at code {code}"), _volts(fields[1], f"reader ATR at code {code}"))
    return read


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim CODE on the detector reading.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--readings", metavar="FILE",
                        help="lines 'CODE ATD ATR', volts")
    source.add_argument("--reader", metavar="COMMAND",
                        help="command that sets the code given as its last argument and prints 'ATD ATR'")
    parser.add_argument("--target", type=float, default=TARGET, metavar="VOLTS",
                        help="target reading 2 (ATR - ATD), default %(default)s V")
    arguments = parser.parse_args(argv)

    try:
        if arguments.reader is not None:
            read = command_reader(arguments.reader)
        else:
            read = load_readings(arguments.readings).get
        code, reads = trim(read, arguments.target)
    except (TrimError, OSError, UnicodeDecodeError) as error:
        print(f"cultrim_trim: {error}", file=sys.stderr)
        return 1

    for read_code, value in reads:
        print(f"read code {read_code:2d}: {value:.4f} V")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
