#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# error_split.py   split of each main-bench error into its causes
# ----------------------------------------------------------------------------
"""Reads the probes of a main-bench run written by wrdata (cf, cst, dn_en,
up_en, st_en, pap, pan, clkb, start, stop after the time column of each) and
prints, for each test conversion, the part of its error due to the stretch
factor, the window paths, the rest of the charge on cf, and quantisation, each
against the offset conversion, in LSB."""

import sys

import numpy as np

LSB = 0.125e-9
PERIOD = 4e-9
NAMES = ("cf", "cst", "dn_en", "up_en", "st_en", "pap", "pan", "clkb",
         "start", "stop")

# ---- main bench's conversions -------------------------------------------------
# (phase after its base edge, length, ideal code); the first is the offset one
CONVERSIONS = {1: (1.0e-9, 4.125e-9, 33), 2: (0.25e-9, 8.5e-9, 68),
               3: (0.125e-9, 63.625e-9, 509), 6: (3.0e-9, 17.5e-9, 140),
               7: (3.75e-9, 249.875e-9, 1999)}


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(NAMES):
        raise SystemExit(f"{path}: expected {2 * len(NAMES)} columns")
    time = data[:, 0]
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(NAMES)}


def crossings(time, wave, level, rising, after, before):
    sel = (time >= after) & (time <= before)
    t, v = time[sel], wave[sel]
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        if above[i + 1] == rising:
            out.append(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return out


def split(time, w, base, codes, sf, half):
    rows = {}
    for k, (phase, length, ideal) in CONVERSIONS.items():
        t0 = base[k]
        start = crossings(time, w["start"], half, True, t0, t0 + 500e-9)[0]
        stop = start + length
        edges = crossings(time, w["clkb"], half, True, start, stop + 2 * PERIOD)
        tff_ideal = [e for e in edges if e > start][1] - start
        tfb_ideal = [e for e in edges if e > stop][0] - stop
        dn = (crossings(time, w["dn_en"], half, True, start - 1e-9, start + 3 * PERIOD)[0],
              crossings(time, w["dn_en"], half, False, start, start + 3 * PERIOD)[0])
        up = (crossings(time, w["up_en"], half, True, stop - 1e-9, stop + 2 * PERIOD)[0],
              crossings(time, w["up_en"], half, False, stop, stop + 2 * PERIOD)[0])
        ramp = crossings(time, w["st_en"], half, True, up[1] - 1e-9, up[1] + 2 * PERIOD)[0]
        decision = crossings(time, w["pap"] - w["pan"], 0.0, False, ramp, ramp + 300e-9)[0]
        crossing = crossings(time, w["cst"] - w["cf"], 0.0, False, ramp, ramp + 300e-9)[0]
        rows[k] = dict(code=codes[k], ideal=ideal,
                       residual=tff_ideal - tfb_ideal,
                       windows=(dn[1] - dn[0]) - (up[1] - up[0]),
                       ramp=crossing - ramp, delay=decision - crossing)
    ref = rows[1]
    offset = ref["code"] - ref["ideal"]
    out = []
    for k in (2, 3, 6, 7):
        r = rows[k]
        total = r["code"] - r["ideal"] - offset
        stretch = (sf / 32 - 1) * (r["residual"] - ref["residual"]) / LSB
        skew = ((r["windows"] - r["residual"]) - (ref["windows"] - ref["residual"])) / LSB
        # ramp time that the windows and the measured stretch factor predict
        expected = sf * (r["windows"] - ref["windows"]) / 32
        charge = ((r["ramp"] - ref["ramp"]) / 32 - expected) / LSB \
            + ((r["delay"] - ref["delay"]) / 32) / LSB
        quant = total - stretch - skew - charge
        out.append((k, total, stretch, skew, charge, quant))
    return out


def main(argv):
    if len(argv) != 5:
        raise SystemExit("usage: error_split.py PROBES B1_SECONDS SF CODES(1,2,3,6,7)")
    time, waves = load(argv[1])
    b1, sf = float(argv[2]), float(argv[3])
    codes = dict(zip((1, 2, 3, 6, 7), (int(c) for c in argv[4].split(","))))
    slot = 500e-9
    base = {k: b1 + (k - 1) * slot for k in CONVERSIONS}
    half = 0.5 * np.max(waves["clkb"])
    print("conversion total stretch_factor window_skew charge_on_cf quantisation")
    for k, total, stretch, skew, charge, quant in split(time, waves, base, codes, sf, half):
        print(f"{k} {total:+.0f} {stretch:+.2f} {skew:+.2f} {charge:+.2f} {quant:+.2f}")


if __name__ == "__main__":
    main(sys.argv)
