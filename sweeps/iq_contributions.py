#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# iq_contributions.py  one-sigma I/Q error of each matched group
# ----------------------------------------------------------------------------
# python3 sweeps/iq_contributions.py [--jobs N] [--corners tt,ss_cold]
#                                    [--patch FILE] [--out NAME]
#
# For each matched group of the quadrature cells, one device is offset by one
# sigma of its own mismatch in a copy of the tree, and the nominal image
# rejection bench (LO 2.9 GHz, RF 3.0 GHz, no samples, cells as schematics)
# gives the I/Q gain and phase error against a copy with no offset. The
# group's sigma is that error times the square root of its device count, and
# the root-sum-square over the groups predicts the sigmas of the samples.
# With --patch, every copy first takes that patch, so that a resize can be
# judged before it is made, and the nominal copy's power at tt and gain at
# ss_hot_lowrc give the resize's cost.

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
WORK   = ROOT / "build" / "sweeps" / "iq" / "contributions"
CONFIG = "signoff/dome_ladder_iq.toml"
COPIED = ["cells", "benches", "measure", "signoff", "sweeps", "model"]

# Kit matching constants (libs.tech/combined, models_global.spice)
NFET_VTH    = 3.356e-3     # V um
PFET_VTH    = 5.856e-3     # V um
MIM_AREA    = 4.7e-3       # um
POLY_BODY   = 2.06e-2      # um
POLY_HEAD   = 6.3e-2       # um^0.5
POLY_SHEET  = 325.0        # ohm/sq, body
POLY_HEAD_R = 345.8312     # ohm um, one head


# ----------------------------------------------------------------------------
# One sigma of a device
# ----------------------------------------------------------------------------

def fields(line):
    return dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))


def fet_sigma(kind, w, l):
    """Threshold sigma in V, as the kit's subcircuit draws it."""
    if kind == "nfet":
        shape = ((0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965)
                 * (0.001 * 56 / (w * l) + 0.999))
        return NFET_VTH / math.sqrt(w * l) * shape
    return PFET_VTH / math.sqrt(w * l)


def poly_sigma(w, l):
    """Relative sigma of a res_high_po: one head and the body."""
    head = POLY_HEAD_R / (w + 0.1558)
    body = POLY_SHEET * (l + 0.247) / w
    spread = math.hypot(head * POLY_HEAD / math.sqrt(w + 0.1558),
                        body * POLY_BODY / math.sqrt(w * (l + 0.247)))
    return spread / (head + body), body / (head + body)


def offset_line(line, device, scale=1.0):
    """The instance line of `device` with `scale` times its one-sigma
    offset, and the sigma as printed."""
    parts = line.split()
    values = fields(line)
    model = next(part for part in parts if part.startswith("sky130_fd_pr__"))
    w, l = float(values["w"]), float(values["l"])

    if "fet_01v8" in model:
        kind = "nfet" if "nfet" in model else "pfet"
        sigma = fet_sigma(kind, w, l)
        gate = parts[2]
        shifted = f"{gate}_vt_{device.lower()}"
        parts[2] = shifted
        # A higher threshold is a lower gate drive for an NMOS, a higher
        # gate voltage for a PMOS.
        sign = -1 if kind == "nfet" else 1
        source = f"Vvt_{device} {shifted} {gate} DC {scale * sign * sigma:.6g}"
        return " ".join(parts) + "\n" + source, f"{1000 * sigma:.3f} mV"

    if "cap_mim" in model:
        sigma = MIM_AREA / math.sqrt(w * l)
        scale = math.sqrt(1 + sigma)
        line = re.sub(r"w=[\d.]+", f"w={w * scale:.5f}", line)
        line = re.sub(r"l=[\d.]+", f"l={l * scale:.5f}", line)
        return line, f"{100 * sigma:.3f} %"

    if "res_high_po" in model:
        sigma, body_share = poly_sigma(w, l)
        # The body alone carries the step, so it takes sigma / body_share.
        length = (l + 0.247) * (1 + sigma / body_share) - 0.247
        line = re.sub(r"l=[\d.]+", f"l={length:.5f}", line)
        return line, f"{100 * sigma:.3f} %"

    raise SystemExit(f"no mismatch rule for {model}")


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------
# name, cell, instance of the cell in the top cell, device, devices in group

GROUPS = [
    ("LO input couplings",           "dl_lo_iq",     "Xlo",    "XCip",  4),
    ("LO inverter PMOS",             "dl_lo_iq",     "Xlo",    "XMPip", 4),
    ("LO inverter NMOS",             "dl_lo_iq",     "Xlo",    "XMNip", 4),
    ("LO feedback resistors",        "dl_lo_iq",     "Xlo",    "XRfip", 4),
    ("Phase gate outer PMOS",        "dl_lo_phases", "Xph",    "XP0a",  4),
    ("Phase gate inner PMOS",        "dl_lo_phases", "Xph",    "XP0b",  4),
    ("Phase gate NMOS, first input", "dl_lo_phases", "Xph",    "XN0a",  4),
    ("Phase gate NMOS, second input", "dl_lo_phases", "Xph",   "XN0b",  4),
    ("Phase couplings",              "dl_lo_phases", "Xph",    "XC0",   4),
    ("Phase bias resistors",         "dl_lo_phases", "Xph",    "XR0",   4),
    ("Switches",                     "dl_core_iq",   "Xcore",  "XSP0",  8),
    ("IF pairs",                     "dl_core_iq",   "Xcore",  "XMIP",  4),
    ("Quad loads, series unit",      "dl_loads_iq",  "Xloadi", "XRLp1", 4),
    ("Quad loads, parallel units",   "dl_loads_iq",  "Xloadi", "XRLp2", 8),
    ("Quad drain capacitors",        "dl_loads_iq",  "Xloadi", "XCqp",  4),
    ("IF couplings",                 "dl_loads_iq",  "Xloadi", "XCcp",  4),
    ("IF bias resistors",            "dl_loads_iq",  "Xloadi", "XRbp",  4),
    ("IF load units",                "dl_loads_iq",  "Xloadi", "XRIp1", 24),
    ("IF degeneration, three units", "dl_loads_iq",  "Xloadi", "XRsp1", 12),
    ("IF degeneration, four units",  "dl_loads_iq",  "Xloadi", "XRsp4", 16),
]


def copy_tree(folder, patch):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name)
    if patch:
        result = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise SystemExit(f"{patch}: patch failed\n{result.stdout}{result.stderr}")


def plant(folder, cell, instance, device, scale=1.0):
    """Offset `device` in a copy of `cell` that only `instance` uses."""
    path = folder / "cells" / f"{cell}.spice"
    lines = path.read_text().splitlines()
    hits = [i for i, line in enumerate(lines) if line.split()[:1] == [device]]
    if len(hits) != 1:
        raise SystemExit(f"{cell}: {len(hits)} lines for {device}")
    lines[hits[0]], sigma = offset_line(lines[hits[0]], device, scale)
    body = "\n".join(lines)
    start = body.index(f".subckt {cell} ")
    stop = body.index(f".ends {cell}") + len(f".ends {cell}")
    variant = body[start:stop].replace(f".subckt {cell} ", f".subckt {cell}_offset ", 1)
    variant = variant.replace(f".ends {cell}", f".ends {cell}_offset")

    # signoff takes one subcircuit from each listed cell's file, so the
    # variant goes into the top cell's file, which the fixture includes.
    top = folder / "cells" / "dome_ladder_iq.spice"
    lines = top.read_text().splitlines() + [""] + variant.splitlines()
    hits = [i for i, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(hits) != 1:
        raise SystemExit(f"dome_ladder_iq: {len(hits)} lines for {instance}")
    # The cell name ends the instance, on its own line or a continuation.
    end = hits[0]
    while end + 1 < len(lines) and lines[end + 1].startswith("+"):
        end += 1
    if not re.search(rf"\b{cell}\s*$", lines[end]):
        raise SystemExit(f"dome_ladder_iq: {instance} does not end in {cell}")
    lines[end] = re.sub(rf"\b{cell}\s*$", f"{cell}_offset", lines[end])
    top.write_text("\n".join(lines) + "\n")
    return sigma


def figures(folder, bench, corner, names):
    """The printed figures `names` of one nominal schematic run."""
    out = folder / "run" / f"{bench}_{corner}"
    if out.exists():
        shutil.rmtree(out)
    result = subprocess.run(
        ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic", "--samples", "0",
         "--out", str(out)],
        cwd=folder, capture_output=True, text=True)
    logs = list(out.glob(f"spec/{bench}/{corner}*/post.log"))
    if result.returncode != 0 or len(logs) != 1:
        raise SystemExit(f"{folder.name}, {bench} at {corner}: signoff sim failed\n"
                         f"{result.stdout}{result.stderr}")
    printed = {}
    for line in logs[0].read_text().splitlines():
        key, equals, value = line.partition("=")
        if equals:
            printed[key.strip()] = float(value)
    for key in names:
        if key not in printed:
            raise SystemExit(f"{logs[0]}: no {key}")
    return tuple(printed[key] for key in names)


def simulate(folder, corner):
    return figures(folder, "iq_irr", corner, ("gain_error_db", "phase_error_deg"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--patch", type=Path)
    parser.add_argument("--out", default="base")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    patch = arguments.patch.resolve() if arguments.patch else None
    work = WORK / arguments.out

    # The floor case puts a 0 V source on one switch gate: its error is the
    # run-to-run noise of the measurement, under which no group can be read.
    cases = [("nominal", None)] + [(f"group_{i}", group) for i, group in enumerate(GROUPS)]
    sigmas = {}
    for name, group in cases + [("floor", None)]:
        folder = work / name
        copy_tree(folder, patch)
        if group:
            sigmas[name] = plant(folder, group[1], group[2], group[3])
    plant(work / "floor", "dl_core_iq", "Xcore", "XSP0", 0.0)
    cases_run = cases + [("floor", None)]

    jobs = [(name, corner) for name, _ in cases_run for corner in corners]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = dict(zip(jobs, pool.map(lambda job: simulate(work / job[0], job[1]), jobs)))
        if patch:
            power = pool.submit(figures, work / "nominal", "iq_power", "tt", ("power_mw",))
            gain = pool.submit(figures, work / "nominal", "iq_cg", "ss_hot_lowrc",
                               ("cg_i_2g4_db", "cg_q_2g4_db"))
            costs = power.result() + gain.result()

    if patch:
        print(f"with {patch.relative_to(ROOT)}")
    print("Group, device, one sigma, devices; then at each corner the gain and")
    print("phase error of one device at one sigma and of the group (times sqrt n)")
    totals = {corner: [0.0, 0.0] for corner in corners}
    for name, group in cases[1:]:
        label, cell, _, device, count = group
        cells = []
        for corner in corners:
            gain = results[(name, corner)][0] - results[("nominal", corner)][0]
            phase = results[(name, corner)][1] - results[("nominal", corner)][1]
            spread = math.sqrt(count)
            totals[corner][0] += (gain * spread) ** 2
            totals[corner][1] += (phase * spread) ** 2
            cells.append(f"{corner}: one {gain:+.4f} dB {phase:+.4f} deg, "
                         f"group {abs(gain) * spread:.4f} dB {abs(phase) * spread:.4f} deg")
        print(f"{label}, {cell} {device}, {sigmas[name]}, n={count}; " + "; ".join(cells))
    for corner in corners:
        gain = results[("floor", corner)][0] - results[("nominal", corner)][0]
        phase = results[("floor", corner)][1] - results[("nominal", corner)][1]
        print(f"floor {corner}: 0 V on one switch gate, {gain:+.5f} dB {phase:+.5f} deg")
        print(f"nominal {corner}: gain_error_db={results[('nominal', corner)][0]:.5f}, "
              f"phase_error_deg={results[('nominal', corner)][1]:.5f}")
        print(f"predicted {corner}: gain_sigma_db={math.sqrt(totals[corner][0]):.4f}, "
              f"phase_sigma_deg={math.sqrt(totals[corner][1]):.4f}")
    if patch:
        print(f"cost: power_iq_tt_mw={costs[0]:.3f}, cg_i_2g4_ss_hot_lowrc_db={costs[1]:.3f}, "
              f"cg_q_2g4_ss_hot_lowrc_db={costs[2]:.3f}")


if __name__ == "__main__":
    sys.exit(main())
