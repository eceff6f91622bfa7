#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loopgain.py   phase margin from probed loop-gain data
# ----------------------------------------------------------------------------
# Each file is one complex vector from wrdata (frequency, real, imaginary). The
# loop gain carries the sign of negative feedback, so it starts near 0 degrees.
# A run whose operating point came from ngspice's transient fallback gives no
# figure, because its small-signal results rest on an unchecked point.

import math
import os
import sys

import numpy as np

# ---- data files of each bench and the figure each one gives -------------------
LOOPS = {
    "vbuf": (("vbuf_on.dat", "pm_deg"), ("vbuf_off.dat", "pm_deg"),
             ("vbuf_front.dat", "pm_deg"), ("vbuf_back.dat", "pm_deg")),
    "bias": (("bias_vbn.dat", "vbn_pm_deg"), ("bias_vcn.dat", "vcn_pm_deg"),
             ("bias_vcd.dat", "vcd_pm_deg"), ("bias_vcp.dat", "vcp_pm_deg")),
}


# ---- ngspice's note when every static method has failed ---------------------
FALLBACK = "Transient op started"


class LoopGainError(Exception):
    pass


def check_log(path):
    """Raise if the deck's log is missing or shows the transient fallback."""
    if not os.path.isfile(path):
        raise LoopGainError(f"{path}: no such file")
    with open(path, errors="replace") as log:
        for number, line in enumerate(log, 1):
            if FALLBACK in line:
                raise LoopGainError(f"{path}:{number}: operating point from the transient fallback")


def read_loop(path):
    """Return frequency and complex loop gain, sorted by frequency."""
    if not os.path.isfile(path):
        raise LoopGainError(f"{path}: no such file")

    rows = []
    with open(path) as data:
        for number, line in enumerate(data, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise LoopGainError(f"{path}:{number}: expected 3 columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise LoopGainError(f"{path}:{number}: not a number: {line.strip()}")

    if len(rows) < 3:
        raise LoopGainError(f"{path}: {len(rows)} rows, too few for a loop gain")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise LoopGainError(f"{path}: non-finite values")

    freq = table[:, 0]
    gain = table[:, 1] + 1j * table[:, 2]
    if np.any(freq <= 0):
        raise LoopGainError(f"{path}: frequencies must be positive")
    order = np.argsort(freq)
    freq, gain = freq[order], gain[order]
    if np.any(np.diff(freq) == 0):
        raise LoopGainError(f"{path}: repeated frequency")
    if np.any(gain == 0):
        raise LoopGainError(f"{path}: zero loop gain")
    return freq, gain


def phase_margin(freq, gain):
    """Return (phase margin in degrees, unity-gain frequency) of the worst crossing."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    order = np.argsort(freq)
    freq, gain = freq[order], gain[order]

    # phase unwrapped upwards from the lowest frequency
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise LoopGainError(
            f"phase {phase[0]:.1f} deg at {freq[0]:.3g} Hz, so the loop is not "
            "negative feedback there (or the probe sign is reversed)")

    level = np.log(np.abs(gain))
    if np.all(level < 0):
        raise LoopGainError("loop gain below 1 at every frequency")

    # every sign change of log|T|, interpolated in log frequency
    margins = []
    logf = np.log(freq)
    for index in range(len(freq) - 1):
        low, high = level[index], level[index + 1]
        if low == 0 or low * high < 0:
            share = 0.0 if low == 0 else low / (low - high)
            crossing = phase[index] + share * (phase[index + 1] - phase[index])
            unity = math.exp(logf[index] + share * (logf[index + 1] - logf[index]))
            margins.append((180.0 + crossing, unity))
    if level[-1] == 0:
        margins.append((180.0 + phase[-1], freq[-1]))
    if not margins:
        raise LoopGainError("no unity-gain crossing in the frequency range")
    return min(margins)


def main(argv):
    if len(argv) < 2:
        print("usage: loopgain.py BENCH ...  (" + ", ".join(LOOPS) + ")", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loopgain: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # judge the log and every file before printing any figure
    try:
        check_log(os.path.join(folder, "run.log"))
    except LoopGainError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    results = []
    for bench in argv[1:]:
        if bench not in LOOPS:
            print(f"loopgain: unknown bench {bench}", file=sys.stderr)
            return 2
        for name, figure in LOOPS[bench]:
            path = os.path.join(folder, name)
            try:
                margin, unity = phase_margin(*read_loop(path))
            except LoopGainError as error:
                print(f"loopgain: {name}: {error}", file=sys.stderr)
                return 1
            results.append((name, figure, margin, unity))

    for name, figure, margin, unity in results:
        print(f"# {name}: unity gain at {unity / 1e6:.3f} MHz", file=sys.stderr)
        print(f"{figure} = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
