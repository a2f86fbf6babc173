#!/usr/bin/env python3
# Cultrim trim bench

import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "trim"))
import cultrim_trim  # noqa: E402

STEADY = os.path.join(os.path.dirname(os.path.abspath(__file__)), "steady.tcl")
TRIM_VDD = 1.2
TRIM_TEMP = 27
TARGET = 0.400
POINTS = [(1.14, -20), (1.14, 85), (1.26, -20), (1.26, 85)]


def steady(command, code, vdd, temp, preset=0.0):
    """Run one steady-amplitude simulation and return its results."""
    done = subprocess.run(["tclsh", STEADY, command, str(code), str(vdd), str(temp), str(preset)],
                          capture_output=True, text=True)
    for line in done.stdout.splitlines():
        if not line.startswith("result "):
            print(line, flush=True)
    if done.returncode != 0:
        raise RuntimeError(f"steady {command} at code {code}, {vdd} V, {temp} C failed: {done.stderr.strip()}")
    results = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "result":
            results[fields[1]] = float(fields[2])
    return results


def preset_for(code, known):
    """Preset of a code, on the line through the two nearest codes already run.

    The amplitude is close to linear in the code, so this lands within about
    2%; with fewer than two codes run, steady.tcl takes its first preset.
    """
    nearest = sorted(known, key=lambda other: (abs(other - code), other))[:2]
    if len(nearest) < 2:
        return "guess"
    low, high = sorted(nearest)
    slope = (known[high] - known[low]) / (high - low)
    return known[low] + slope * (code - low)


def amplitude_of(result, where):
    """Steady amplitude of a run, failing where its fit was undecided."""
    if "amplitude" not in result:
        raise RuntimeError(f"no decided amplitude {where}")
    return result["amplitude"]


def main():
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    print(f"trim at {os.environ['SIGNOFF_CORNER']}: search at {TRIM_VDD} V and {TRIM_TEMP} C", flush=True)

    # Search the code with ngspice as the reader
    runs = {}
    live = {}

    def read(code):
        result = steady("run", code, TRIM_VDD, TRIM_TEMP, preset_for(code, live))
        runs[code] = result
        if result.get("amplitude", 0.0) > 0.05:
            live[code] = result["amplitude"]
        return result.get("atd"), result.get("atr")

    try:
        code, reads = cultrim_trim.trim(read, TARGET)
    except cultrim_trim.TrimError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    print("search read " + ", ".join(f"code {c} {r * 1e3:.1f} mV" for c, r in reads), flush=True)

    # Judge the trim point
    trimmed = runs[code]
    amplitude = amplitude_of(trimmed, f"at the trimmed code {code}")
    reading = 2 * (trimmed["atr"] - trimmed["atd"])
    print(f"code = {code}")
    print(f"amp_trim_err_pct = {abs(amplitude - TARGET) / TARGET * 100:.2f}")
    print(f"power_mw = {trimmed['power_mw']:.3f}")
    detector_errors = [abs(reading - amplitude) / amplitude * 100]

    # Hold the code over supply and temperature
    point_runs = {(TRIM_VDD, TRIM_TEMP): trimmed}
    for vdd, temp in POINTS:
        result = steady("run", code, vdd, temp, amplitude)
        point_runs[(vdd, temp)] = result
        point = amplitude_of(result, f"at code {code}, {vdd} V and {temp} C")
        print(f"at {vdd} V and {temp} C: {point * 1e3:.1f} mV")
        print(f"amp_err_pct = {abs(point - TARGET) / TARGET * 100:.2f}")
        if "atd" not in result:
            raise RuntimeError(f"no decided reading at code {code}, {vdd} V and {temp} C")
        point_reading = 2 * (result["atr"] - result["atd"])
        detector_errors.append(abs(point_reading - point) / point * 100)

    # Compare the detector with the amplitude in the same runs
    print(f"det_err_pct = {max(detector_errors):.2f}")

    # Small-signal margin at the supply and temperature ends of the same
    # process, each judged on its own, and at the run's own conditions, which
    # the ends already hold at ss_cold and ff_hot
    end_ratios = {}
    for vdd, temp in POINTS:
        end_ratios[(vdd, temp)] = steady("rneg", code, vdd, temp)["rneg_ratio"]
        print(f"at {vdd} V and {temp} C: Rneg {end_ratios[(vdd, temp)]:.3f} Rm")
        print(f"rneg_end_ratio = {end_ratios[(vdd, temp)]:.3f}")
    ratio = end_ratios.get((corner_vdd, corner_temp))
    if ratio is None:
        ratio = steady("rneg", code, corner_vdd, corner_temp)["rneg_ratio"]
    print(f"rneg_ratio = {ratio:.3f}")

    # Headroom of the pair at the run's own conditions
    own = point_runs.get((corner_vdd, corner_temp))
    if own is None:
        own = steady("run", code, corner_vdd, corner_temp, amplitude)
    print(f"pair_vds_min_mv = {own['pair_vds_min_mv']:.1f}")

    # Compression, coupling and boost of the core at the trimmed code
    describing = steady("df", code, corner_vdd, corner_temp)
    for name in ("log_slope_400", "gm_ratio_280", "gm_ratio_400", "gm_ratio_520", "coupling", "boost_factor"):
        print(f"{name} = {describing[name]:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
