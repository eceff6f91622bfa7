# ----------------------------------------------------------------------------
# model.py   real-number model's parameters, code density and agreement
# ----------------------------------------------------------------------------
"""Run by signoff as a command bench, once a corner. Exits non-zero when a
simulation fails or a figure is missing."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "build" / "model" / "tdc_model_bench"

PERIOD = 4.0            # ns
LSB = 0.125             # ns
RAMP_LSB = 32 * LSB     # ns of ramp for one LSB
PAD = PERIOD / 2        # window padding, ns
TIED_PHASE = 1.0        # start after a rising edge, ns
GOLDEN = (math.sqrt(5.0) - 1.0) / 2.0
SHORTEST = PERIOD + LSB # shortest accepted interval, ns
LONGEST = 1000.0        # ns
COUNTING_TARGET = 0.05  # LSB rms a code width
KINDS = ("apart", "padding", "front")

DECKS = ("window", "stretch", "comp", "noise", "flop")

# Stretch deck's conversions: (Tff, Tfb). The front factor is the slope over
# the conversions with Tfb held, the back factor over those with Tff held.
STRETCH_CASES = ((4.5, 2.0), (6.0, 2.0), (7.5, 2.0), (6.0, 0.5), (6.0, 3.5))
FRONT_SWEEP = (0, 1, 2)
BACK_SWEEP = (3, 1, 4)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def netlist_cells(netlist):
    """Names of the subcircuits defined in a netlist."""
    text = Path(netlist).read_text()
    return set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))


def flat_probes(text, netlist_text):
    """Probes of inner nets of the extracted core, written as in the
    schematic (xcore.xcmp.pap), renamed as Magic flattens them
    (xcore.xcmp_pap) where the netlist has that net."""
    def rename(m):
        flat = m.group(2).replace(".", "_")
        if re.search(rf"\b{re.escape(flat)}\b", netlist_text):
            return m.group(1) + flat
        return m.group(0)
    return re.sub(r"\b(xcore\.)((?:\w+\.)+\w+)", rename, text)


def run_deck(name, folder, header, netlist, cells):
    """Write one deck with the corner's header and netlist and run it.

    The deck's own include of a block that the netlist defines is dropped,
    as signoff does for a plain deck; other includes are taken from the
    project's root."""
    src = flat_probes((ROOT / "bench" / f"{name}.sp").read_text(),
                      Path(netlist).read_text()).splitlines()
    lines = [f"* {name} deck of the model bench",
             f".include {header}",
             f".include {netlist}"]
    for line in src[1:]:
        m = re.match(r"^\.include\s+(\S+)", line, re.I)
        if m:
            path = m.group(1)
            if Path(path).stem in cells:
                continue
            line = f".include {ROOT / path}"
        lines.append(line)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if rc != 0:
        raise BenchError(f"{name} deck: ngspice exited {rc}, see {log}")
    if re.search(r"^\s*Error", text, re.M) or "simulation(s) aborted" in text:
        raise BenchError(f"{name} deck: ngspice reported an error, see {log}")
    return text


def figures(text, names, deck):
    """Values printed as 'name = number' in a deck's log."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line.strip())
        if m and m.group(1) in names:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise BenchError(f"{deck} deck: {m.group(1)} is not a number: {m.group(2)}")
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"{deck} deck: missing {', '.join(missing)}")
    return found


CASE = re.compile(r"^case (\d+): tf (\S+) ns, tb (\S+) ns, k (\S+), cf (\S+) V$")


def window_cases(text, count=27):
    """(tf, tb, k, cf) of every case of the window deck, in order."""
    cases = {}
    for line in text.splitlines():
        m = CASE.match(line.strip())
        if m:
            try:
                cases[int(m.group(1))] = tuple(float(g) for g in m.group(2, 3, 4, 5))
            except ValueError:
                raise BenchError(f"window deck: garbled line: {line.strip()}")
    if sorted(cases) != list(range(1, count + 1)):
        raise BenchError(f"window deck: {len(cases)} of {count} cases read")
    return [cases[j] for j in range(1, count + 1)]


def noise_slope(text):
    m = re.search(r"slope (\S+) V/s", text)
    if not m:
        raise BenchError("noise deck: the Cst slope line is missing")
    return float(m.group(1))


# ----------------------------------------------------------------------------
# Window charge
# ----------------------------------------------------------------------------

def kind_of(tb, k):
    """0 windows apart, 1 stop inside the front window's padding, 2 stop
    inside the front fine time."""
    if k == 0:
        return 2
    if k == 1 and PERIOD - tb < PAD:
        return 1
    return 0


def window_plane(cases):
    """Plane v = v0 - a tf + b tb through the cases with separate windows,
    and every case's deviation from it in LSB (the back slope times 125 ps).
    Negative means cf ends lower, so the code reads higher."""
    tf = np.array([c[0] for c in cases])
    tb = np.array([c[1] for c in cases])
    kind = np.array([kind_of(c[1], c[2]) for c in cases])
    v = np.array([c[3] for c in cases])
    apart = kind == 0
    if apart.sum() < 4:
        raise BenchError("window deck: fewer than four cases with separate windows")
    design = np.column_stack([np.ones(apart.sum()), -tf[apart], tb[apart]])
    (v0, a, b), *_ = np.linalg.lstsq(design, v[apart], rcond=None)
    if a <= 0 or b <= 0:
        raise BenchError(f"window deck: slopes {a} and {b} V/ns are not both positive")
    lsb_v = b * LSB
    dev = (v - (v0 - a * tf + b * tb)) / lsb_v
    return {"v0": v0, "a": a, "b": b, "lsb_v": lsb_v, "tf": tf, "tb": tb,
            "kind": kind, "dev_v": dev * lsb_v, "dev": dev}


def tables(plane):
    """One grid a kind over tf and tb, each point flagged where a case
    filled it. The padding kind takes its tb = 2 ns row, no overlap, from
    the separate windows."""
    out = []
    for k in range(3):
        sel = plane["kind"] == k
        tfs = sorted(set(plane["tf"][sel]))
        tbs = sorted(set(plane["tb"][sel]))
        points = {(f, b): d for f, b, d in zip(plane["tf"][sel], plane["tb"][sel], plane["dev_v"][sel])}
        if k == 1:
            apart = plane["kind"] == 0
            for f, b, d in zip(plane["tf"][apart], plane["tb"][apart], plane["dev_v"][apart]):
                if b == PAD and f in tfs:
                    points[(f, b)] = d
            tbs = sorted(set(tbs) | {PAD})
        if len(tfs) < 2 or len(tbs) < 2:
            raise BenchError(f"window deck: kind {KINDS[k]} has no grid of cases")
        grid = [[(1, points[(f, b)]) if (f, b) in points else (0, 0.0) for b in tbs] for f in tfs]
        out.append((tfs, tbs, grid))
    return out


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def write_params(path, plane, table_list, ramp_slope, ramp_v0, comp, noise_v,
                 flop_setup, seed):
    lines = ["# model parameters written by bench/model.py",
             f"front_slope {plane['a']:.9g}",
             f"back_slope  {plane['b']:.9g}",
             f"plane_v0    {plane['v0']:.9g}",
             f"ramp_slope  {ramp_slope:.9g}",
             f"ramp_v0     {ramp_v0:.9g}",
             f"period      {PERIOD:.9g}",
             f"noise_v     {noise_v:.9g}",
             f"flop_setup  {flop_setup:.9g}",
             f"seed        {seed}",
             f"comparator  {len(comp)} " + " ".join(f"{v:.6g} {o:.6g} {g:.6g}" for v, o, g in comp)]
    for k, (tfs, tbs, grid) in enumerate(table_list):
        values = " ".join(f"{flag} {dev:.6g}" for row in grid for flag, dev in row)
        lines.append(f"table {k} {len(tfs)} {len(tbs)} "
                     + " ".join(f"{x:g}" for x in tfs) + " "
                     + " ".join(f"{x:g}" for x in tbs) + " " + values)
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def golden_phases(count, offset=0.0):
    return ((offset + GOLDEN * np.arange(count)) % 1.0) * PERIOD


def run_model(params, stimulus, results, quiet_noise=False):
    """Run the logic against the model; returns an array of results."""
    if not HARNESS.exists():
        raise BenchError(f"{HARNESS} is missing: run make model")
    args = [str(HARNESS), f"+model_params={params}", f"+stimulus={stimulus}",
            f"+results={results}"]
    if quiet_noise:
        args.append("+model_quiet_noise")
    proc = subprocess.run(args, capture_output=True, text=True)
    if proc.returncode != 0:
        raise BenchError(f"model run {Path(stimulus).name} failed: {proc.stdout[-400:]} {proc.stderr[-400:]}")
    rows, offset = read_results(results)
    expected = len(Path(stimulus).read_text().splitlines())
    if len(rows) != expected:
        raise BenchError(f"model run {Path(stimulus).name}: {len(rows)} results for {expected} conversions")
    return rows, offset


def write_stimulus(path, phases, intervals):
    with open(path, "w") as out:
        for p, t in zip(phases, intervals):
            out.write(f"{p:.6f} {t:.6f}\n")


def read_results(path):
    rows, offset = [], None
    for line in Path(path).read_text().splitlines():
        if line.startswith("# offset"):
            offset = int(line.split()[2])
            continue
        fields = line.split()
        if len(fields) != 6:
            raise BenchError(f"{path}: garbled line: {line}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise BenchError(f"{path}: garbled line: {line}")
    if offset is None or not rows:
        raise BenchError(f"{path}: no results")
    return np.array(rows), offset


# ----------------------------------------------------------------------------
# Linearity and error
# ----------------------------------------------------------------------------

def code_density(codes, margin=8):
    """DNL and INL of the codes strictly inside the range that a uniform
    sweep of intervals covered. The INL is taken at each code's centre
    against the line through the first and last transitions of that range,
    which the mean width sets."""
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        raise BenchError("code density: no valid codes")
    lo, hi = codes.min() + margin, codes.max() - margin
    if hi - lo < 8:
        raise BenchError("code density: range too short")
    inside = codes[(codes >= lo) & (codes <= hi)]
    hits = np.bincount(inside - lo, minlength=hi - lo + 1)
    hits = hits.astype(float)
    width = hits / hits.mean()
    dnl = width - 1.0
    inl = np.cumsum(dnl) - dnl / 2.0
    return dnl, inl, lo


def counting_noise(step_lsb, noise_lsb):
    """rms error of one code's width: the grid's quantisation of its two
    ends, and the noise's random codes near each end."""
    return math.sqrt(step_lsb ** 2 / 6.0 + 2.0 * noise_lsb * step_lsb / math.sqrt(math.pi))


def grid_step(noise_lsb, target=COUNTING_TARGET):
    for n in (16, 24, 32, 48, 64, 96, 128):
        if counting_noise(1.0 / n, noise_lsb) <= target:
            return 1.0 / n
    raise BenchError(f"noise of {noise_lsb} LSB needs a finer grid than 1/128 LSB")


def shortest_offset(intervals, results):
    """Offset at the shortest interval of a sweep that gave a valid code:
    its code less the interval in LSB."""
    valid = np.flatnonzero(results[:, 1] == 1)
    if valid.size == 0:
        raise BenchError("no interval of the sweep gave a valid code")
    j = valid[0]
    return results[j, 0] - intervals[j] / LSB


def conversion_error(intervals, results, offset):
    """Code less the interval in LSB and the offset, valid codes only."""
    valid = results[:, 1] == 1
    return results[valid, 0] - np.asarray(intervals)[valid] / LSB - offset


def fit_slope(x, y):
    x, y = np.asarray(x, float), np.asarray(y, float)
    xm, ym = x.mean(), y.mean()
    return float(((x - xm) * (y - ym)).mean() / ((x - xm) ** 2).mean())


def stretch_stimulus(cases):
    """Start phases and intervals that give each case's (Tff, Tfb)."""
    phases = [max(2 * PERIOD - tff, 1e-6) for tff, _ in cases]
    intervals = [2 * PERIOD + tff - tfb + (1e-6 if tfb >= PERIOD else 0.0) for tff, tfb in cases]
    return np.array(phases), np.array(intervals)


def stretch_factors(times):
    """Front and back stretch factors from the ramp times of STRETCH_CASES."""
    front = fit_slope([STRETCH_CASES[i][0] for i in FRONT_SWEEP], [times[i] for i in FRONT_SWEEP])
    back = -fit_slope([STRETCH_CASES[i][1] for i in BACK_SWEEP], [times[i] for i in BACK_SWEEP])
    return front, back


def emit(name, value):
    if value is None or not np.isfinite(value):
        raise BenchError(f"figure {name} is missing")
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def simulate(folder, header, netlist):
    """Every block deck at the corner, one thread each; their logs."""
    cells = netlist_cells(netlist)
    with ThreadPoolExecutor(max_workers=len(DECKS)) as pool:
        jobs = {d: pool.submit(run_deck, d, folder, header, netlist, cells) for d in DECKS}
        return {d: jobs[d].result() for d in DECKS}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as err:
        raise BenchError(f"{err.args[0]} is not set: run through signoff")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    evaluate(simulate(folder, header, netlist), folder, seed)


def evaluate(logs, folder, seed):
    """Model parameters from the decks' logs, then the model's runs."""
    plane = window_plane(window_cases(logs["window"]))
    stretch = figures(logs["stretch"], ["sf_front", "sf_back", "ramp_mv_ns", "ramp_v0"], "stretch")
    comp = figures(logs["comp"], ["slope_mv_ns"] + [f"{q}_{cm}" for q in ("delay_ns", "offset_mv")
                                                    for cm in (456, 600, 756)], "comp")
    noise = figures(logs["noise"], ["precision_lsb"], "noise")
    flop = figures(logs["flop"], ["setup_ps"], "flop")

    ramp_slope = stretch["ramp_mv_ns"] * 1e-3
    # lag of the preamplifier itself: the delay less the offset's share of it
    cm_points = [(cm / 1000.0, comp[f"offset_mv_{cm}"] * 1e-3,
                  comp[f"delay_ns_{cm}"] + comp[f"offset_mv_{cm}"] / comp["slope_mv_ns"])
                 for cm in (456, 600, 756)]
    noise_v = noise["precision_lsb"] * noise_slope(logs["noise"]) * RAMP_LSB * 1e-9
    noise_lsb = noise_v / (ramp_slope * RAMP_LSB)
    params = folder / "model.params"
    write_params(params, plane, tables(plane), ramp_slope, stretch["ramp_v0"], cm_points,
                 noise_v, flop["setup_ps"] * 1e-3, seed)

    # ---- stimuli ---------------------------------------------------------------------
    step = grid_step(noise_lsb)
    density_t = np.arange(PERIOD, LONGEST, step * LSB)
    error_t = np.arange(SHORTEST, LONGEST + LSB / 2, LSB)
    offset_t = np.full(16, SHORTEST)
    runs = {
        "density_random": (golden_phases(density_t.size), density_t, False),
        "density_tied": (np.full(density_t.size, TIED_PHASE), density_t, False),
        "error_random": (np.concatenate([(np.arange(16) + 0.5) / 16 * PERIOD,
                                         golden_phases(error_t.size, 0.5)]),
                         np.concatenate([offset_t, error_t]), True),
        "error_tied": (np.full(error_t.size, TIED_PHASE), error_t, True),
        "stretch": (*stretch_stimulus(STRETCH_CASES), True),
    }
    for name, (phases, intervals, _) in runs.items():
        write_stimulus(folder / f"{name}.stim", phases, intervals)
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = {n: pool.submit(run_model, params, folder / f"{n}.stim", folder / f"{n}.out", quiet)
                for n, (_, _, quiet) in runs.items()}
        out = {n: jobs[n].result() for n in runs}

    # ---- linearity ------------------------------------------------------------------------
    for name, label in (("density_random", ""), ("density_tied", "_tied")):
        res, _ = out[name]
        dnl, inl, _ = code_density(res[res[:, 1] == 1, 0])
        emit(f"dnl{label}_lsb", dnl.min())
        emit(f"dnl{label}_lsb", dnl.max())
        emit(f"inl{label}_lsb", inl.min())
        emit(f"inl{label}_lsb", inl.max())
    emit("counting_noise_lsb", counting_noise(step, noise_lsb))
    emit("grid_step_lsb", step)
    emit("noise_lsb", noise_lsb)

    # ---- conversion error, noise off, after the offset at the shortest interval ----------------
    # Code 32 is discarded, so a converter whose error near a period is low
    # enough gives the shortest interval no code at some start phases. Its
    # offset is then taken at the shortest interval, or from the phases,
    # that gave a code, and every whole LSB that gave no code is counted.
    res, _ = out["error_tied"]
    offset_tied = shortest_offset(error_t, res)
    err_tied = conversion_error(error_t, res, offset_tied)
    res, _ = out["error_random"]
    first = res[:16]
    if not (first[:, 1] == 1).any():
        raise BenchError("the shortest accepted interval gave no valid code (random start)")
    offset_random = first[first[:, 1] == 1, 0].mean() - SHORTEST / LSB
    err_random = conversion_error(error_t, res[16:], offset_random)
    every = np.concatenate([err_tied, err_random])
    emit("lost_codes", 2 * error_t.size - every.size)
    emit("error_lsb", every.min())
    emit("error_lsb", every.max())
    emit("offset_lsb", offset_tied)
    late = int(max(out[n][0][-1, 5] for n in runs))
    emit("late_stops", late)

    # ---- stretch factor against the transistors -------------------------------------------------
    # front fine time first, then back, in each figure
    res, _ = out["stretch"]
    model_sf = stretch_factors(res[:, 4])
    transistor_sf = (stretch["sf_front"], stretch["sf_back"])
    for sf in model_sf:
        emit("sf", sf)
    for sf in transistor_sf:
        emit("sf_transistor", sf)
    for model, transistor in zip(model_sf, transistor_sf):
        emit("sf_error_pct", (model / transistor - 1.0) * 100.0)

    # ---- window charge ---------------------------------------------------------------------------
    overlap = plane["kind"] != 0
    emit("window_gain_pct", (plane["b"] / plane["a"] - 1.0) * 100.0)
    emit("window_overlap_lsb", plane["dev"][overlap].min())
    emit("window_overlap_lsb", plane["dev"][overlap].max())
    emit("window_deviation_lsb", plane["dev"].min())
    emit("window_deviation_lsb", plane["dev"].max())
    for j, (f, b, k, d) in enumerate(zip(plane["tf"], plane["tb"], plane["kind"], plane["dev"]), 1):
        print(f"window case {j}: {KINDS[k]}, tf {f:g} ns, tb {b:g} ns, deviation {d:+.3f} LSB")
    for cm in (456, 600, 756):
        print(f"comparator at {cm} mV: delay {comp[f'delay_ns_{cm}']:.4g} ns, "
              f"offset {comp[f'offset_mv_{cm}']:.4g} mV")


if __name__ == "__main__":
    try:
        main()
    except BenchError as err:
        print(f"model bench: {err}", file=sys.stderr)
        sys.exit(1)
