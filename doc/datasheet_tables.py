#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_tables.py  specification table by corner from a run
# ----------------------------------------------------------------------------
# python3 doc/datasheet_tables.py RUN_NAME [SIGNOFF_FOLDER [BASE_NAME BASE_FOLDER]]
# reads spec/values.csv of the dome_ladder sign-off run and of each drawn
# cell's own run under SIGNOFF_FOLDER (default build/signoff), and the model
# bench's command.log at each corner, and writes doc/tables/rows.rst and
# doc/tables/model.rst. RUN_NAME names the run in the generated files. With
# a base run, it also writes doc/tables/extracted.rst, the dome_ladder rows
# of both runs side by side. doc/tables/power_down.rst holds the figures that
# the power-down benches of both top cells print at each corner.

import csv
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
OUTPUT  = ROOT / "doc" / "tables" / "rows.rst"
MODEL   = ROOT / "doc" / "tables" / "model.rst"
AGAINST = ROOT / "doc" / "tables" / "extracted.rst"
POWER_DOWN = ROOT / "doc" / "tables" / "power_down.rst"

# Figures of the power-down benches, as their post scripts print them
MODES = [
    ("pd", "pd_current_ua", "Off current, vdd pin (uA)", "{:.3f}"),
    ("pd", "pd_iref_ua",    "Reference current, en low (uA)", "{:.1f}"),
    ("pd", "pd_iref_v",     "iref pin, en low (V)", "{:.3f}"),
    ("pd", "pd_stress_v",   "Largest device voltage, en low (V)", "{:.3f}"),
    ("wake_up", "wake_bias_ns", "Wake-up, bias lines (ns)", "{:.0f}"),
    ("wake_up", "wake_tone_ns", "Wake-up, IF tone (ns)", "{:.0f}"),
    ("shut_down", "shut_down_ns", "Shut-down (ns)", "{:.1f}"),
    ("shut_down", "shut_on_ma",   "vdd pin current before shut-down (mA)", "{:.2f}"),
]
VERSIONS = [("dome_ladder", "", "dome_ladder"), ("dome_ladder_iq", "iq_", "dome_ladder_iq")]

# Fitted parameters of the model, as the model bench prints them
PARAMETERS = [
    ("rf_g1_ma_per_v",  "RF pair g1 (mA/V)"),
    ("rf_g3_ma_per_v3", "RF pair g3 (mA/V3)"),
    ("rf_g5_ma_per_v5", "RF pair g5 (mA/V5)"),
    ("rf_input_db",     "Pins to gates at 2.4 GHz (dB)"),
    ("quad_window_v",   "Commutation window (V)"),
    ("lo_peak_v",       "Quad gate peak, a side (V)"),
    ("tau_ps",          "tau at 2.3 GHz (ps)"),
    ("switching_gain",  "Switching gain"),
    ("load_ohm",        "Quad load at the IF (ohm)"),
    ("coupling_db",     "IF coupling (dB)"),
    ("if_a1",           "IF stage a1"),
    ("if_a3_per_v2",    "IF stage a3 (1/V2)"),
    ("if_a5_per_v4",    "IF stage a5 (1/V4)"),
    ("offset_sigma_mv", "Pair offset sigma (mV)"),
    ("cg_model_db",     "Gain, model (dB)"),
    ("cg_transistor_db", "Gain, transistors (dB)"),
    ("cg_error_db",     "Model less transistors (dB)"),
    ("iip3_dbm",        "IIP3, model (dBm)"),
    ("lo_isolation_3sigma_0g90_db", "LO isolation, 3 sigma (dB)"),
    ("noise_nf_dsb_db", "NF estimate (dB)"),
]
CORNERS = ["tt", "ss_cold", "ss_hot", "ss_hot_lowrc", "ff_cold"]

# Analog configurations of the drawn cells, and the cell each one judges
CELLS = {
    "dome_ladder_core":      "dl_core",
    "dome_ladder_rf_input":  "dl_rf_input",
    "dome_ladder_bias":      "dl_bias",
    "dome_ladder_lo_buffer": "dl_lo_buffer",
    "dome_ladder_loads":     "dl_loads",
}


def rows_of(config):
    """Rows of a configuration and its includes, by name."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = {}
    for include in [data.get("include")] if data.get("include") else []:
        rows.update(rows_of(include))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def worst(row, values):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        middle = (low + high) / 2
        return max(values, key=lambda value: abs(value - middle))
    if low is not None:
        return min(values)
    return max(values)


def limit(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    if low is not None:
        return f">= {low:g} {unit}"
    return f"<= {high:g} {unit}"


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path}: no values of a sign-off run")
    values = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split(" sample ")[0]
            if corner not in CORNERS:
                raise SystemExit(f"{path}: unknown corner {entry['where']!r}")
            if entry["value"] == "":
                continue
            values.setdefault(entry["row"], {}).setdefault(corner, []).append(
                float(entry["value"]))
    return values


def source(row, config):
    if row["figure"].startswith("model."):
        return "model"
    if config in CELLS:
        return f"{CELLS[config]} extracted"
    return "all cells extracted"


def cells_of(row, values):
    found = []
    for corner in CORNERS:
        if corner not in row.get("corners", CORNERS):
            found.append("")
        elif not values.get(row["name"], {}).get(corner):
            found.append("none")
        else:
            found.append(f"{worst(row, values[row['name']][corner]):.2f}")
    return found


def rst_table(header, table):
    widths = [max(len(line[i]) for line in table + [header]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(line, widths)).rstrip() for line in table]
    return lines + [rule, ""]


def model_table(run_name, folder):
    printed = {}
    for corner in CORNERS:
        log = folder / "dome_ladder" / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"{log}: no model run at {corner}")
        for line in log.read_text().splitlines():
            name, equals, value = line.partition("=")
            if equals:
                printed.setdefault(name.strip(), {})[corner] = value.strip()
    table = []
    for name, label in PARAMETERS:
        if set(printed.get(name, {})) != set(CORNERS):
            raise SystemExit(f"model figure {name} missing at some corner")
        table.append([label] + [f"{float(printed[name][corner]):.4g}" for corner in CORNERS])
    lines = [f".. generated by python3 doc/datasheet_tables.py from {run_name}, do not edit", ""]
    MODEL.write_text("\n".join(lines + rst_table(["Parameter"] + CORNERS, table)))


def against_table(run_name, folder, base_name, base_folder):
    rows = rows_of("signoff/dome_ladder.toml")
    now = read_values(folder / "dome_ladder")
    before = read_values(base_folder / "dome_ladder")
    table = []
    for name, row in rows.items():
        pairs = zip(cells_of(row, before), cells_of(row, now))
        table.append([name, limit(row)] + [f"{a} / {b}" if b else "" for a, b in pairs])
    lines = [f".. generated by python3 doc/datasheet_tables.py from {run_name} "
             f"against {base_name}, do not edit", ""]
    AGAINST.write_text("\n".join(lines + rst_table(["Row", "Limit"] + CORNERS, table)))


def power_down_table(run_name, folder):
    table = []
    for config, prefix, label in VERSIONS:
        for bench, name, text, form in MODES:
            cells = []
            for corner in CORNERS:
                log = folder / config / "spec" / f"{prefix}{bench}" / corner / "post.log"
                if not log.is_file():
                    raise SystemExit(f"{log}: no power-down run at {corner}")
                printed = {}
                for line in log.read_text().splitlines():
                    key, equals, value = line.partition("=")
                    if equals:
                        printed[key.strip()] = value.strip()
                if name not in printed:
                    raise SystemExit(f"{log}: no figure {name}")
                cells.append(form.format(float(printed[name])))
            table.append([label, text] + cells)
    lines = [f".. generated by python3 doc/datasheet_tables.py from {run_name}, do not edit", ""]
    POWER_DOWN.write_text("\n".join(lines + rst_table(["Top cell", "Figure"] + CORNERS, table)))


def main(run_name, folder="build/signoff", base_name=None, base_folder=None):
    folder = ROOT / folder
    table = []
    configs = [("dome_ladder", "signoff/dome_ladder.toml")]
    configs += [(config, f"signoff/{config}.toml") for config in CELLS]
    for config, path in configs:
        rows = rows_of(path)
        values = read_values(folder / config)
        for name, row in rows.items():
            kind = "stretch" if row.get("stretch") else "binding"
            table.append([name, kind, limit(row)] + cells_of(row, values) + [source(row, config)])

    header = ["Row", "Kind", "Limit"] + CORNERS + ["Source"]
    lines = [f".. generated by python3 doc/datasheet_tables.py from {run_name}, do not edit", ""]
    OUTPUT.write_text("\n".join(lines + rst_table(header, table)))
    model_table(run_name, folder)
    power_down_table(run_name, folder)
    if base_name:
        against_table(run_name, folder, base_name, ROOT / base_folder)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3, 5):
        raise SystemExit("usage: datasheet_tables.py RUN_NAME [SIGNOFF_FOLDER "
                         "[BASE_NAME BASE_FOLDER]]")
    main(*sys.argv[1:])
