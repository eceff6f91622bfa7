# ----------------------------------------------------------------------------
# stretch_spread.py   3-sigma band of each stretch factor under mismatch
# ----------------------------------------------------------------------------
"""signoff's statistic takes one value a sample, and the stretch deck prints
two under sf, so the mismatch row gets no value from it. This reads the
deck's sample logs that signoff leaves and prints the mean plus and minus
three sample standard deviations of the front and of the back factor.
It gates nothing, as the row is a stretch row, but exits non-zero when a
log is missing or does not hold both factors."""

import re
import statistics
import sys
from pathlib import Path

SAMPLES = 20
NAMES = ("sf_front", "sf_back")


def factors(log):
    """Front and back factor printed in one sample's log."""
    text = Path(log).read_text()
    values = []
    for name in NAMES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{log}: {name} printed {len(found)} times")
        values.append(float(found[0]))
    return values


def bands(folder, corner="tt", samples=SAMPLES):
    """(name, mean, sigma, low, high) of each factor over the samples."""
    logs = [Path(folder) / f"{corner}_sample_{k}" / "run.log" for k in range(1, samples + 1)]
    missing = [str(log) for log in logs if not log.is_file()]
    if missing:
        raise ValueError(f"no log: {', '.join(missing)}")
    columns = list(zip(*(factors(log) for log in logs)))
    rows = []
    for name, values in zip(NAMES, columns):
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        rows.append((name, mean, sigma, mean - 3 * sigma, mean + 3 * sigma))
    return rows


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: stretch_spread.py FOLDER (signoff's spec/stretch folder)")
    try:
        rows = bands(sys.argv[1])
    except (OSError, ValueError) as err:
        sys.exit(f"stretch_spread: {err}")
    for name, mean, sigma, low, high in rows:
        print(f"{name}: mean {mean:.3f}, sigma {sigma:.4f}, 3 sigma {low:.3f} to {high:.3f}"
              f" over {SAMPLES} samples at tt")


if __name__ == "__main__":
    main()
