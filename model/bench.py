#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py  fits the behavioural model at one corner
# ----------------------------------------------------------------------------
# With SIGNOFF_MODEL_SWEEP set (signoff sim --at model_sweep=1), the model
# also takes IIP3 against tone power and RF frequency, and writes the tables
# model_sweep_power.txt and model_sweep_band.txt in the run folder.

import math
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

import cg_post
import nf_post
from measure import MeasureError, print_figures, read_record
from model import stages
from model.mixer import Mixer, Response, available_dbm, gain_db, two_tone

F_RF       = 2.40e9
F_RF2      = 2.42e9
F_LO       = 2.30e9
F_LO_FT    = 0.90e9
F_IF       = 100e6
TONE_DBM   = -20.0
LO_DBM     = 0.0
LOAD_OHM   = 1000.0

# iref follows signoff sim --at iref_dc=..., as in the fixture
IREF       = os.environ.get("SIGNOFF_IREF_DC", "100u")

LO_SETTLE  = 10e-9
LO_WINDOW  = 10e-9
RF_OFFSET  = 0.02
SWEEP_STEP = 0.01
RF_SPAN    = 0.25
IF_SPAN    = 0.40
ORDER      = 5
FT_SIGMAS  = 3
AGREEMENT  = 0.05

SWEEP_POWERS = range(-30, -9, 2)
SWEEP_BAND   = [round(1.0e9 + 0.2e9 * step) for step in range(11)]

MATCHING = "sky130A/libs.tech/ngspice/parameters/invariant.spice"
VTH_SLOPE = re.compile(r"sky130_fd_pr__nfet_01v8__vth0_slope\s*=\s*(\S+)")
LOG_FAULT = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|"
                       r"simulation\(s\) aborted|no such vector|Unable to open|"
                       r"Transient op finished|singular matrix", re.M)


class ModelError(Exception):
    """A block simulation that failed or left no usable record."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def run_deck(folder, name, **values):
    """Write model/NAME.sp with its fields filled into the run folder, run
    it, and fail on any ngspice fault in its log."""
    template = Template((ROOT / "model" / f"{name}.sp").read_text())
    models = (f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
              f'.include "{os.environ["SIGNOFF_NETLIST"]}"')
    deck = folder / f"{name}.sp"
    deck.write_text(template.substitute(models=models, root=ROOT, iref=IREF, **values))
    log = folder / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                              stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    fault = LOG_FAULT.search(text)
    if done.returncode != 0 or fault:
        reason = fault.group(0) if fault else f"exit code {done.returncode}"
        raise ModelError(f"{deck}: ngspice failed ({reason}), see {log}")


def tag(frequency):
    return f"{frequency / 1e9:.2f}".replace(".", "g")


def lo_runs(frequencies):
    lines = []
    for frequency in frequencies:
        lines += [f"alterparam f_lo={frequency:.6g}", "reset",
                  f"tran 1p {(LO_SETTLE + LO_WINDOW) * 1e9:g}n 0 2p",
                  f"wrdata model_lo_{tag(frequency)}.data v(xdut.lbp) v(xdut.lbn)",
                  "destroy all"]
    return "\n".join(lines)


def sweep(start, stop, step):
    return f"{start:g} {stop:g} {step:g}"


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def gate_drive(folder, frequency):
    """Differential quad gate voltage over the LO window."""
    record = read_record(folder / f"model_lo_{tag(frequency)}.data",
                         ["xdut.lbp", "xdut.lbn"]).transient()
    inside = record.scale >= LO_SETTLE
    drive = record.difference("xdut.lbp", "xdut.lbn")
    return record.scale[inside], drive[inside]


def quad_current(path):
    record = read_record(path)
    names = list(record.vectors)
    if len(names) != 2:
        raise MeasureError(f"{path}: two drain currents expected, read {names}")
    return record.scale, record.vector(names[0]) - record.vector(names[1])


def response(record, numerator, denominator=None):
    value = numerator if denominator is None else numerator / denominator
    return Response(record.scale, value)


def pair_area(netlist):
    """W L of the RF pair's devices on gate gp in the simulated dl_core."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+dl_core\b(.*?)^\.ends", text)
    if not body:
        raise ModelError(f"{netlist}: no dl_core")
    area = 0.0
    for line in body[1].split("\n"):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xXmM" and words[2].lower() == "gp":
            sizes = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
            area += float(sizes["w"]) * float(sizes["l"])
    if area == 0:
        raise ModelError(f"{netlist}: no device of dl_core has its gate on gp")
    return area


def matching_coefficient():
    path = Path(os.environ["PDK_ROOT"]) / MATCHING
    found = VTH_SLOPE.search(path.read_text())
    if not found:
        raise ModelError(f"{path}: no nfet_01v8 vth0 matching coefficient")
    return float(found[1])


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def fit(folder, lo_frequencies):
    figures = {}

    # LO drive and the frozen swing
    run_deck(folder, "model_lo", runs=lo_runs(lo_frequencies))
    drives = {frequency: gate_drive(folder, frequency) for frequency in lo_frequencies}
    lo_peak = float(np.max(drives[F_LO][1]) - np.min(drives[F_LO][1])) / 4

    # Block sweeps
    # Under ngbehavior=hsa, ngspice starts every DC point over with gmin
    # stepping, about 0.1 s a point, so the sweeps take 10 mV steps.
    run_deck(folder, "model_rf", lo_peak=f"{lo_peak:.6g}",
             rf_sweep=sweep(-0.4, 0.4, SWEEP_STEP))
    run_deck(folder, "model_quad", rf_offset=f"{RF_OFFSET:g}",
             rf_offset_minus=f"{-RF_OFFSET:g}", lo_sweep=sweep(-0.8, 0.8, SWEEP_STEP))
    run_deck(folder, "model_if", lo_peak=f"{lo_peak:.6g}",
             if_sweep=sweep(-0.6, 0.6, SWEEP_STEP))
    rf_volts, pair_current = quad_current(folder / "model_rf_sweep.data")
    rf_poly = stages.fit_odd(rf_volts, pair_current, ORDER, RF_SPAN)

    lo_volts, plus = quad_current(folder / "model_quad_plus.data")
    lo_minus, minus = quad_current(folder / "model_quad_minus.data")
    if not np.array_equal(lo_volts, lo_minus):
        raise MeasureError("the two quad sweeps differ in their points")
    share = stages.steering(lo_volts, plus, minus)
    window, centre = stages.commutation_window(lo_volts, share)

    if_record = read_record(folder / "model_if_sweep.data", ["iifp", "iifn"])
    if_poly = stages.fit_odd(if_record.scale, if_record.difference("iifp", "iifn"),
                             ORDER, IF_SPAN)

    # Commutation time at each LO frequency
    taus, slopes = {}, {}
    for frequency, (time, drive) in drives.items():
        slopes[frequency] = stages.crossing_slope(time, drive, centre, window / 4)
        taus[frequency] = stages.commutation_time(window, slopes[frequency])

    # AC responses
    run_deck(folder, "model_ac", lo_peak=f"{lo_peak:.6g}")
    rf = read_record(folder / "model_ac_rf.data")
    pins = rf.difference("arfp", "arfn")
    gates = rf.difference("agp", "agn")
    drains = rf.difference("i(vaqp)", "i(vaqn)")
    injected = read_record(folder / "model_ac_if.data")
    quad = injected.difference("aqp", "aqn")
    if_gates = injected.difference("aigp", "aign")
    if_stage = injected.difference("aifp", "aifn") / if_gates

    # The AC and DC runs must agree at low frequency, or a probe is wrong.
    for name, ratio in (("RF pair", drains[0] / (rf_poly[0] * gates[0])),
                        ("IF stage", if_stage[0] / if_poly[0])):
        if abs(ratio - 1) > AGREEMENT:
            raise ModelError(f"{name}: the AC gain at {rf.scale[0]:.3g} Hz is "
                             f"{abs(ratio):.4f} times the sweep's")

    mixer = Mixer(
        source=response(rf, pins),
        rf_input=response(rf, gates, pins),
        rf_poly=tuple(rf_poly),
        rf_gm=response(rf, drains, rf_poly[0] * gates),
        tau=taus,
        load=response(injected, quad),
        coupling=response(injected, if_gates, quad),
        if_poly=tuple(if_poly),
        if_rolloff=response(injected, if_stage, if_stage[0]),
    )

    db = lambda value: 20 * math.log10(abs(value))
    figures |= {
        "rf_g1_ma_per_v":       rf_poly[0] * 1e3,
        "rf_g3_ma_per_v3":      rf_poly[1] * 1e3,
        "rf_g5_ma_per_v5":      rf_poly[2] * 1e3,
        "rf_input_db":          db(mixer.rf_input(F_RF)),
        "rf_source_db":         db(mixer.source(F_RF)),
        "rf_gm_db":             db(mixer.rf_gm(F_RF)),
        "quad_window_v":        window,
        "quad_centre_mv":       centre * 1e3,
        "lo_peak_v":            lo_peak,
        "load_ohm":             abs(mixer.load(F_IF)),
        "coupling_db":          db(mixer.coupling(F_IF)),
        "if_a1":                if_poly[0],
        "if_a3_per_v2":         if_poly[1],
        "if_a5_per_v4":         if_poly[2],
        "if_rolloff_db":        db(mixer.if_rolloff(F_IF)),
    }
    for frequency in lo_frequencies:
        figures[f"lo_slope_{tag(frequency)}_v_per_ns"] = slopes[frequency] * 1e-9
        figures[f"tau_{tag(frequency)}_ps"] = taus[frequency] * 1e12
    figures["tau_ps"] = taus[F_LO] * 1e12
    figures["switching_gain"] = stages.switching_gain(F_LO, taus[F_LO])
    return mixer, lo_peak, figures


# ----------------------------------------------------------------------------
# Feedthrough and noise
# ----------------------------------------------------------------------------

def lo_isolation(mixer, offset, f_lo):
    """LO available power less the f_LO power in the IF load."""
    transfer = (mixer.load(f_lo) * mixer.coupling(f_lo) * mixer.if_poly[0]
                * mixer.if_rolloff(f_lo))
    leak = stages.feedthrough(offset, mixer.rf_poly[0], f_lo,
                              mixer.commutation(f_lo), transfer)
    return LO_DBM - 10 * math.log10(leak**2 / (2 * LOAD_OHM) / 1e-3)


def noise(folder, lo_peak):
    run_deck(folder, "model_noise", lo_peak=f"{lo_peak:.6g}")
    factor, output, *_ = nf_post.estimate(folder, "model_noise")
    return nf_post.dsb_db(factor), math.sqrt(output)


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def sweep_tables(folder, mixer, corner):
    power = [f"# {corner}: IIP3 against tone power, tones 2.40 and 2.42 GHz, LO 2.30 GHz",
             f"{'tone_dbm':>10} {'iip3_dbm':>10} {'if_100m_mv':>11} {'im3_max_uv':>11}"]
    for tone_dbm in SWEEP_POWERS:
        result = two_tone(mixer, tone_dbm, F_RF, F_RF2, F_LO)
        power.append(f"{tone_dbm:>10.1f} {result.iip3_dbm:>10.2f} "
                     f"{result.if_1 * 1e3:>11.3f} "
                     f"{max(result.im3_1, result.im3_2) * 1e6:>11.2f}")
    band = [f"# {corner}: IIP3 at two -20 dBm tones and gain at -30 dBm against RF, IF 100 MHz",
            f"{'f_rf_ghz':>10} {'tau_ps':>8} {'cg_db':>8} {'iip3_dbm':>10}"]
    for f_rf in SWEEP_BAND:
        f_lo = f_rf - F_IF
        result = two_tone(mixer, TONE_DBM, f_rf, f_rf + 20e6, f_lo)
        band.append(f"{f_rf / 1e9:>10.2f} {mixer.commutation(f_lo) * 1e12:>8.2f} "
                    f"{gain_db(mixer, f_rf, f_lo):>8.3f} {result.iip3_dbm:>10.2f}")
    (folder / "model_sweep_power.txt").write_text("\n".join(power) + "\n")
    (folder / "model_sweep_band.txt").write_text("\n".join(band) + "\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    sweeping = os.environ.get("SIGNOFF_MODEL_SWEEP", "0") not in ("", "0")
    lo_frequencies = [F_LO, F_LO_FT]
    if sweeping:
        lo_frequencies += [f_rf - F_IF for f_rf in SWEEP_BAND
                           if not any(math.isclose(f_rf - F_IF, known)
                                      for known in lo_frequencies)]

    mixer, lo_peak, figures = fit(folder, lo_frequencies)

    # Behavioural figures
    result = two_tone(mixer, TONE_DBM, F_RF, F_RF2, F_LO)
    figures["cg_model_db"] = gain_db(mixer, F_RF, F_LO)
    figures["cg_linear_db"] = mixer.linear_gain_db(F_RF, F_LO)
    figures["iip3_dbm"] = result.iip3_dbm
    intercept = stages.cubic_intercept(*mixer.rf_poly[:2])
    figures["iip3_rf_stage_dbm"] = available_dbm(
        intercept / abs(mixer.rf_input(F_RF) * mixer.source(F_RF)))

    # LO feedthrough
    matching = matching_coefficient()
    area = pair_area(os.environ["SIGNOFF_NETLIST"])
    sigma = stages.offset_sigma(matching, area)
    print(f"* offset spread by the area law from the kit's nfet_01v8 vth0 matching "
          f"coefficient ({matching * 1e3:.4g} mV um) and the pair's W L; no samples drawn")
    figures["offset_sigma_mv"] = sigma * 1e3
    figures["pair_area_um2"] = area
    for f_lo in (F_LO_FT, F_LO):
        figures[f"lo_isolation_3sigma_{tag(f_lo)}_db"] = lo_isolation(
            mixer, FT_SIGMAS * sigma, f_lo)

    # Noise estimate
    nf_dsb, output = noise(folder, lo_peak)
    print("* noise: estimate from .noise with frozen switches, commutation noise left out")
    figures["noise_nf_dsb_db"] = nf_dsb
    figures["noise_output_nv"] = output * 1e9

    # Transistor reference
    run_deck(folder, "model_mixer")
    reference = read_record(folder / "model_mixer.data").transient()
    figures["cg_transistor_db"] = cg_post.gain_db(reference, F_RF)
    figures["cg_error_db"] = figures["cg_model_db"] - figures["cg_transistor_db"]

    if sweeping:
        sweep_tables(folder, mixer, os.environ.get("SIGNOFF_CORNER", "?"))
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ModelError, KeyError) as problem:
        sys.exit(f"model: {problem}")
