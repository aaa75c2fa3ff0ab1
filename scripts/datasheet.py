# ==========================================================================
# datasheet.py  datasheet from the last sign-off and the records
# ==========================================================================

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

RUN      = Path("build/signoff/ribtune")
CORE_RUN = Path("build/signoff/lna_core")
BLOCKS   = (("lna_buffer", "gain", "buffer alone, differential gain at 900 MHz into the mixer load"),
            ("lna_bias", "trim", "bias alone, largest trim-code deviation of the replica current"))
RECORDS  = Path("doc/runs")
LIMITS   = Path("signoff/ribtune.limits.toml")
CONFIG   = Path("signoff/ribtune.toml")
CROSSING = Path("crossings/crossings.toml")
OUT      = Path("doc/datasheet.md")
PAST     = re.compile(r"^step\s+(\S+) dBm\s+largest (\S+) V\s+(.+?)\s+limit (\S+) V\s+\(past it\)")
HEADING  = re.compile(r"^(\w+) (\w+) reduction:$")
ABSMAX   = (("absmax", "high gain"), ("absmax_low", "low gain"), ("absmax_lp", "low power, high gain"),
            ("absmax_off", "disabled, en low"))
VALUE    = re.compile(r"^(\w+) = (\S+)$")
RECORD   = re.compile(r"^(\w+) (\w+): (\w+=.*)$")
PLAIN    = re.compile(r"^(.*): simulated from the SPICE netlist, with no layout extracted$")
SOURCES  = {"layout": "extracted layout", "schematic": "schematic", "model": "model"}


def fail(message):
    print(f"datasheet.py: {message}", file=sys.stderr)
    sys.exit(2)


def read_json(path):
    if not path.exists():
        fail(f"{path} missing: run make signoff first")
    return json.loads(path.read_text())


def read_values(run):
    path = run / "spec/values.csv"
    if not path.exists():
        fail(f"{path} missing: run make signoff first")
    table = {}
    with open(path, newline="") as stream:
        for entry in csv.DictReader(stream):
            table.setdefault(entry["row"], []).append(entry)
    return table


def printed(bench, corner, name):
    """A figure that a bench of the sign-off or its reduction printed at one corner."""
    folder = RUN / "spec" / bench / corner
    found = []
    for log in ("run.log", "post.log", "command.log"):
        if (folder / log).exists():
            found += [float(match[2]) for match in map(VALUE.match, (folder / log).read_text().splitlines())
                      if match and match[1] == name]
    if not found:
        fail(f"{folder} has no {name}")
    return found[-1]


def samples(bench, name):
    """A figure over every mismatch sample of the sign-off."""
    folders = sorted((RUN / "spec" / bench).glob("tt_sample_*"))
    if not folders:
        fail(f"{RUN / 'spec' / bench} has no mismatch samples")
    return [printed(bench, folder.name, name) for folder in folders]


def record(name):
    """Figures of a record in doc/runs, by bench and corner."""
    path = RECORDS / f"{name}.txt"
    if not path.exists():
        fail(f"{path} missing: run make records")
    table = {}
    for line in path.read_text().splitlines():
        match = RECORD.match(line)
        if not match:
            continue
        figures = {}
        for pair in match[3].split(", "):
            key, _, value = pair.partition("=")
            try:
                figures[key] = float(value)
            except ValueError:
                continue
        table.setdefault(match[1], {})[match[2]] = figures
    if not table:
        fail(f"{path} holds no figures")
    return table


def figure(table, bench, corner, name):
    try:
        return table[bench][corner][name]
    except KeyError:
        fail(f"no {bench}.{name} at {corner} in the records")


def absolute_maximum(name, corners):
    """Highest safe step of an absmax record at each corner, with the first device past the limit."""
    path = RECORDS / f"{name}.txt"
    figures = record(name)
    text = path.read_text().splitlines()
    if any(line.startswith("Exit status: non-zero") for line in text):
        fail(f"{path}: a run of the record failed, run make records again")
    commands = [line.removeprefix("Command: ") for line in text if line.startswith("Command: ")]

    past, corner = {}, None
    for line in text:
        heading = HEADING.match(line)
        if heading:
            corner = heading[2] if heading[1] == name else None
        elif corner and (match := PAST.match(line)):
            past[corner] = (float(match[1]), match[3], float(match[4]))

    found = {}
    for corner in corners:
        level = figure(figures, name, corner, "absmax_dbm")
        if corner not in past:
            fail(f"{path}: the {corner} reduction has no step past the kit's limit")
        if past[corner][0] <= level:
            fail(f"{path}: at {corner} the step past the kit's limit lies at or below absmax_dbm")
        found[corner] = (level, *past[corner])
    return found, commands


def netlists(report, config):
    """Cells that the run simulated from their layout, and from their schematic."""
    cells = config["library"]["cells"]
    notes = report["checks"]["spec"].get("notes", [])
    plain = [match[1] for match in map(PLAIN.match, notes) if match]
    if len(plain) > 1:
        fail("the run names its schematic cells more than once")
    schematic = plain[0].split(", ") if plain else []
    unknown = set(schematic) - set(cells)
    if unknown:
        fail(f"the run names cells that the configuration does not list: {', '.join(sorted(unknown))}")
    return [cell for cell in cells if cell not in schematic], schematic


def source_of(name, entries, extracted, schematic):
    """Where a row's figures come from, in the datasheet's words.

    signoff labels a row "schematic" while any cell is a schematic, so the
    cells that were extracted are named from the run's note.
    """
    labels = {entry["netlist"] for entry in entries}
    if not labels:
        return "not built"
    words = (f"extracted layout ({', '.join(extracted)}), schematic ({', '.join(schematic)})"
             if extracted and schematic else "extracted layout" if extracted else "schematic")
    if name.startswith("model"):
        return "model against " + words
    if labels == {"schematic"}:
        return words
    return ", ".join(SOURCES.get(label, label) for label in sorted(labels))


def fitted_parameters():
    """The model's fitted parameters: its name in the model, the name the model bench prints, unit, meaning."""
    base = (("rin", "ohm", "input resistance across the pins"),
            ("vn", "nV/sqrt(Hz)", "input-referred white noise voltage at the pins"),
            ("gm1", "mS", "differential transconductance"),
            ("gm3", "mA/V3", "third-order transconductance, positive compresses"),
            ("rt", "ohm", "tank resistance"),
            ("lt", "nH", "tank inductance"),
            ("ct", "pF", "tank capacitance"),
            ("gt3", "mA/V3", "third-order conductance across the tank"),
            ("gt5", "mA/V5", "fifth-order conductance across the tank"),
            ("af", "", "follower gain"),
            ("gmc", "mS", "common-mode transconductance"),
            ("rc", "ohm", "common-mode load resistance"),
            ("lc", "nH", "common-mode load inductance"),
            ("vocm", "V", "output common mode above vss"))
    low = ("rt", "lt", "ct", "gt3", "gt5", "rc", "lc")
    suffix = {"ohm": "ohm", "nV/sqrt(Hz)": "nv", "mS": "ms", "mA/V3": "ma_v3", "mA/V5": "ma_v5", "nH": "nh",
              "pF": "pf", "V": "v", "": ""}
    rows = []
    for twin, words in (("", ""), ("_low", ", low gain"), ("_lp", ", low power")):
        for key, unit, meaning in base:
            if twin == "_low" and key not in low:
                continue
            printed_name = "_".join(part for part in (f"fit_{key}{twin}", suffix[unit]) if part)
            rows.append((f"{key}{twin}", printed_name, unit, meaning + words))
        if twin == "":
            rows += [("share", "fit_share", "", "low-gain share of the pair's differential current at the drains"),
                     ("share_cm", "fit_share_cm", "", "the same for the common mode")]
    return rows


def number(value, digits=4):
    return f"{value:.{digits}g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def corner_rows(corner_list):
    rows = []
    for corner in corner_list:
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}", corner["temp"],
                     f"{corner.get('res', 'typ')}, {corner.get('cap', 'typ')}", corner["params"]["metal_r"]])
    return rows


def main():
    limits = tomllib.loads(LIMITS.read_text())
    config = tomllib.loads(CONFIG.read_text())
    crossing_config = tomllib.loads(CROSSING.read_text())
    corner_list = limits["corner"] + config.get("corner", [])
    corners = [corner["name"] for corner in corner_list]
    locked = [corner["name"] for corner in limits["corner"]]
    rows = {row["name"]: row for row in limits["spec"] + config.get("spec", [])}
    values = read_values(RUN)
    core_values = read_values(CORE_RUN)
    report = read_json(RUN / "report.json")
    core_report = read_json(CORE_RUN / "report.json")
    block_runs = {name: (read_values(Path("build/signoff") / name), read_json(Path("build/signoff") / name / "report.json"))
                  for name, _, _ in BLOCKS}
    extracted, schematic = netlists(report, config)
    header_corners = ["figure"] + corners + ["unit"]

    lines = [
        "# ribtune datasheet",
        "",
        "Generated by scripts/datasheet.py (make datasheet) from the last `signoff run signoff/ribtune.toml` "
        f"(SIGNOFF {report['verdict']}), the last runs of signoff/lna_core.toml "
        f"(SIGNOFF {core_report['verdict']}), signoff/lna_buffer.toml "
        f"(SIGNOFF {block_runs['lna_buffer'][1]['verdict']}) and signoff/lna_bias.toml "
        f"(SIGNOFF {block_runs['lna_bias'][1]['verdict']}), and the records in doc/runs. Do not edit by hand.",
        "",
        "## 1. Description",
        "",
        "ribtune is a fully differential low-noise amplifier for the 880 to 920 MHz receive path of a wireless "
        "microcontroller, on IHP SG13G2 with sg13_lv MOS devices. An inductively degenerated cascode pair is "
        "series-tuned at its gates by an interwound 1:1 transformer T1, and loaded at its drains by a second "
        "transformer T2, whose centre sits at vdd. Both transformers have k = 0.8, so a differential signal "
        "sees (1+k)L and a common-mode signal (1-k)L, which detunes the tanks for supply and substrate noise. "
        "NMOS source followers drive the mixer's gates, and a replica of one pair finger sets the pair's bias "
        "from the bench current. A switched gain step takes about 11 dB off the gain for strong signals "
        "(Section 8), and a low-power mode meets the specification at under half the supply current "
        "(Section 9).",
        "",
        f"{', '.join(extracted) or 'No cell'} {'is' if len(extracted) == 1 else 'are'} simulated from the "
        "extracted layout (capacitance only), and "
        f"{', '.join(schematic) or 'none'} from the schematic netlists with the kit's passives, junction areas "
        "and estimated wire loads for the wiring to the transformers and coils. The transformers and coils are "
        "lumped models with a winding Q of 8 at 900 MHz.",
        "",
        "## 2. Pins",
        "",
        "The pins of the `ribtune` subcircuit are listed in the following table.",
        "",
    ]
    lines += table(["pin", "direction", "description"], [
        ["inp, inn", "input", "RF input from a 100 ohm differential source, AC-coupled inside"],
        ["outp, outn", "output", "source-follower outputs into the mixer's gates, DC-coupled"],
        ["ibias", "input", "100 uA pushed in by the microcontroller's bias source"],
        ["en", "input", "1 enables, 0 switches the amplifier off"],
        ["low_gain", "input", "1 selects the low-gain mode, 0 the high-gain mode"],
        ["low_power", "input", "1 selects the low-power mode, 0 the full-power mode"],
        ["trim1, trim0", "input", "pair current 0.75, 0.875, 1.0 and 1.125 of nominal for codes 0 to 3, code 2 nominal"],
        ["vdd, vss", "supply", "1.2 V nominal"],
    ])

    lines += ["", "## 3. Operating conditions", "",
              "Every figure of this datasheet holds under the conditions in the following table.", ""]
    lines += table(["parameter", "value"], [
        ["supply vdd", "1.08 to 1.32 V, 1.2 V nominal"],
        ["temperature", "-40 to 85 C"],
        ["bias current into ibias", "100 uA"],
        ["source", "100 ohm differential, centred on vss"],
        ["load", "one sg13_lv_nmos gate per output (40 um in 8 fingers, 0.13 um) and 20 fF of wire"],
        ["en, low_gain, low_power, trim1, trim0", "driven through 1 kohm with 1 ns edges, trim code 2"],
    ])

    lines += ["", "## 4. Characteristics", "",
              "Each row of the specification is given in the following table at every corner that it is judged at, "
              "with its limit and the netlists that its figure comes from.", ""]
    body = []
    for name, row in rows.items():
        if row.get("samples"):
            continue
        bound = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row)
        bound += " (stretch)" * bool(row.get("stretch"))
        entries = values.get(name, [])
        at = {entry["where"]: float(entry["value"]) for entry in entries}
        body.append([name, bound] + [number(at[corner]) if corner in at else "" for corner in corners]
                    + [row.get("unit", ""), source_of(name, entries, extracted, schematic)])
    lines += table(["row", "limit"] + corners + ["unit", "source"], body)

    mismatch = [float(entry["value"]) for entry in values.get("cmrr_mismatch", [])]
    if not mismatch:
        fail("the sign-off has no cmrr_mismatch samples")
    imbalance = samples("ac", "gain_imbalance_db")
    phase = samples("ac", "phase_error_deg")
    lines += ["", f"Over {len(mismatch)} fixed-seed mismatch samples at tt, the common-mode rejection lies between "
              f"{min(mismatch):.2f} and {max(mismatch):.2f} dB (limit at least {rows['cmrr_mismatch']['min']:g} dB), "
              f"the differential gain imbalance between {min(imbalance):.4f} and {max(imbalance):.4f} dB, and the "
              f"phase error between {min(phase):.3f} and {max(phase):.3f} degrees."]
    supply_samples = [float(entry["value"]) for entry in values.get("supply_mismatch", [])]
    if not supply_samples:
        fail("the sign-off has no supply_mismatch samples")
    lines += ["", f"Over the same samples the supply ripple reaches the differential output at "
              f"{min(supply_samples):.1f} to {max(supply_samples):.1f} dB (row supply_mismatch, at most "
              f"{rows['supply_mismatch']['max']:g} dB)."]

    mirror = {entry["where"]: float(entry["value"]) for entry in core_values.get("mirror", [])}
    if not mirror:
        fail("the drawn core's sign-off has no mirror row")
    core_limits = tomllib.loads(Path("signoff/lna_core.limits.toml").read_text())
    core_row = next(row for row in core_limits["spec"] if row["name"] == "mirror")
    lines += ["", "The drawn core alone is judged by its own configuration. The following table gives its row "
              "on the extracted core, with 100 uA in the replica.", ""]
    lines += table(["row", "limit"] + list(mirror) + ["unit", "source"],
                   [["mirror", f"at most {core_row['max']:g}"] + [number(value) for value in mirror.values()]
                    + [core_row["unit"], "extracted layout"]])
    coupling = [float(entry["value"]) for entry in core_values.get("coupling", [])]
    if not coupling:
        fail("the drawn core's sign-off has no coupling row")
    lines += ["", f"The core's own row coupling holds the largest mirrored coupling difference to its allowance "
              f"of 10 percent or 0.5 fF: {max(coupling):.2f} of it (at most 1, extracted layout, Section 7.5)."]
    lines += ["", f"The drawn core measures {core_report['figures']['lna_core.area_um2']:.0f} um2 and carries "
              f"{core_report['figures']['lna_core.wiring_fF']:.0f} fF of extracted wiring capacitance."]

    lines += ["", "lna_buffer and lna_bias are drawn too, each judged alone by its own configuration. The following "
              "table gives each one's row on its extracted layout, with the block's area and wiring capacitance.", ""]
    body = []
    for name, row_name, meaning in BLOCKS:
        block_values, block_report = block_runs[name]
        at = {entry["where"]: float(entry["value"]) for entry in block_values.get(row_name, [])}
        if not at:
            fail(f"the sign-off of {name} has no {row_name} row")
        limits = tomllib.loads(Path(f"signoff/{name}.limits.toml").read_text())
        row = next(row for row in limits["spec"] if row["name"] == row_name)
        bound = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row)
        worst = min(at.values()) if "min" in row else max(at.values())
        body.append([name, row_name, bound, number(worst), row["unit"],
                     f"{block_report['figures'][f'{name}.area_um2']:.0f}",
                     f"{block_report['figures'][f'{name}.wiring_fF']:.0f}", meaning])
    lines += table(["block", "row", "limit", "worst of 5 corners", "unit", "area (um2)", "wiring (fF)", "meaning"], body)

    lines += ["", "## 5. Corners and mismatch", "",
              "The sign-off runs every row at the specification's corners in the following table. ss_hot_bcs is "
              "the crossing where the first tank lost its gain (Section 6).", ""]
    lines += table(["corner", "devices", "vdd (V)", "temp (C)", "res, cap", "metal_r"], corner_rows(corner_list))
    lines += ["", "metal_r scales the winding resistance of the transformers and coils with the TopMetal2 sheet "
              "resistance, and the windings also follow its 3800 ppm/K. Mismatch runs 30 fixed-seed samples at "
              "tt on the ac bench, with mismatch in the devices, rhigh and cap_cmim."]

    crossings = record("crossings")
    crossing_names = [corner["name"] for corner in crossing_config.get("corner", [])] + ["ss_hot_bcs"]
    lines += ["", "## 6. Crossings", "",
              "Before the corners were closed, each block's shortest bench ran once at the crossings of the "
              "corner ranges in the following table (`make crossings`, record doc/runs/crossings.txt).", ""]
    crossing_corners = [corner for corner in crossing_config.get("corner", [])]
    crossing_corners += [corner for corner in corner_list if corner["name"] == "ss_hot_bcs"]
    lines += table(["corner", "devices", "vdd (V)", "temp (C)", "res, cap", "metal_r"], corner_rows(crossing_corners))
    picks = (("function", "gain_db", "function gain (dB)"), ("ac", "gain_min_db", "gain (dB)"),
             ("ac", "cmrr_db", "rejection (dB)"), ("ac", "gain_step_db", "gain step (dB)"),
             ("ac", "cmrr_low_db", "low-gain rejection (dB)"), ("noise", "nf_db", "noise figure (dB)"),
             ("sparam", "s11_max_db", "S11 (dB)"), ("sparam", "k_min", "K"),
             ("p1db", "ip1db_dbm", "P1dB (dBm)"), ("function", "idd_ma", "supply (mA)"))
    misses = []
    for name in crossing_names:
        for row in rows.values():
            bench, _, key = row["figure"].partition(".")
            if row.get("stretch") or row.get("corners") or (bench, key) not in {(b, k) for b, k, _ in picks}:
                continue
            value = figure(crossings, bench, name, key)
            if value < row.get("min", value) or value > row.get("max", value):
                misses.append(f"{row['name']} at {name} ({number(value)})")
    verdict = ("Every row that these benches give holds at every crossing." if not misses
               else "These rows miss at a crossing: " + ", ".join(misses) + ".")
    lines += ["", "The figures at the crossings, with the extracted core, are given in the following table. "
              + verdict, ""]
    lines += table(["crossing"] + [label for _, _, label in picks],
                   [[name] + [number(figure(crossings, bench, name, key)) for bench, key, _ in picks]
                    for name in crossing_names])
    lines += ["", "The first tank missed the gain row at ss_hot_bcs (14.6 dB at 880 MHz). T2 was raised to 5 nH "
              "per winding, and ss_hot_bcs became a corner of the sign-off, where every row holds."]
    low_power = record("crossings_lp")
    lp_picks = (("noise_lp", "nf_db", "noise figure (dB)"), ("ac_lp", "gain_min_db", "gain (dB)"),
                ("ac_lp", "cmrr_db", "rejection (dB)"), ("sparam_lp", "s11_max_db", "S11 (dB)"),
                ("sparam_lp", "k_min", "K"), ("p1db_lp", "ip1db_dbm", "P1dB (dBm)"))
    lines += ["", "The low-power benches ran at the same crossings (record doc/runs/crossings_lp.txt), as the "
              "following table gives.", ""]
    lines += table(["crossing"] + [label for _, _, label in lp_picks],
                   [[name] + [number(figure(low_power, bench, name, key)) for bench, key, _ in lp_picks]
                    for name in crossing_names])

    lines += ["", "## 7. Recorded figures", "",
              "The figures in this section are recorded and gate nothing.", "",
              "### 7.1 Bias, stability and supply", "",
              "The benches of the sign-off print the figures in the following table beside the rows.", ""]
    recorded = (("function", "idd_ma", "mA", "supply current, enabled"),
                ("function", "idd_off_ua", "uA", "supply current, en low"),
                ("function", "settle_mv", "mV", "gates against rg at 0.9 us"),
                ("p1db", "m3_vds_peak_v", "V", "M3 peak Vds at the 1 dB step"),
                ("p1db", "sink_vds_min_v", "V", "sinks' lowest Vds at the 1 dB step"),
                ("sparam", "k_cm_min", "", "common-mode Rollett K, 0.1 to 10 GHz"),
                ("sparam", "mu_min", "", "differential mu, 0.1 to 10 GHz"),
                ("ac", "supply_dm_db", "dB", "supply ripple to differential output"),
                ("ac", "supply_cm_db", "dB", "supply ripple to common-mode output"))
    lines += table(["figure"] + corners + ["unit", "meaning"],
                   [[f"{bench}.{name}"] + [number(printed(bench, corner, name)) for corner in corners] + [unit, meaning]
                    for bench, name, unit, meaning in recorded])
    lines += ["", "The supply's gain to the differential output is also held by the rows supply and "
              "supply_mismatch (Section 4)."]

    imbalance = record("ac_imbalance")
    lines += ["", "### 7.2 Transformer winding imbalance", "",
              "The record doc/runs/ac_imbalance.txt repeats the ac bench with each transformer's windings 2 percent "
              "apart in L and 5 percent apart in R, in both signs, as the following table gives.", ""]
    lines += table(["figure"] + locked + ["unit"], [
        [label] + [number(figure(imbalance, "ac_imbalance", corner, key)) for corner in locked] + [unit]
        for key, label, unit in (("cmrr_pos_db", "rejection, +2 % L, +5 % R", "dB"),
                                 ("cmrr_neg_db", "rejection, -2 % L, -5 % R", "dB"),
                                 ("gain_imbalance_pos_db", "gain imbalance, +", "dB"),
                                 ("gain_imbalance_neg_db", "gain imbalance, -", "dB"),
                                 ("supply_dm_pos_db", "supply to differential output, +", "dB"),
                                 ("supply_dm_neg_db", "supply to differential output, -", "dB"))])

    coupled, uncoupled = record("ac_coupled"), record("ac_uncoupled")
    lines += ["", "### 7.3 Transformers against uncoupled coils", "",
              "The record doc/runs/ac_uncoupled.txt replaces T1 and T2 by uncoupled coils of 1.8L at the same "
              "winding Q. The following table sets it beside the ac bench with the transformers "
              "(doc/runs/ac_coupled.txt).", ""]
    lines += table(["figure"] + locked + ["unit"], [
        ["rejection, transformers"] + [number(figure(coupled, "ac", corner, "cmrr_db")) for corner in locked] + ["dB"],
        ["rejection, uncoupled coils"] + [number(figure(uncoupled, "ac_uncoupled", corner, "cmrr_db")) for corner in locked] + ["dB"],
        ["gain, transformers"] + [number(figure(coupled, "ac", corner, "gain_min_db")) for corner in locked] + ["dB"],
        ["gain, uncoupled coils"] + [number(figure(uncoupled, "ac_uncoupled", corner, "gain_min_db")) for corner in locked] + ["dB"],
    ])

    lines += ["", "### 7.4 Model", ""]
    if not (RUN / "spec/model").is_dir():
        fail(f"{RUN / 'spec/model'} missing: the sign-off ran no model bench")
    model = (("gain_error_high_db", "dB", "gain error, high gain"),
             ("gain_error_low_db", "dB", "gain error, low gain"),
             ("gain_error_lp_db", "dB", "gain error, low power"),
             ("gain_transistor_db", "dB", "gain at 900 MHz, transistors"),
             ("gain_model_db", "dB", "gain at 900 MHz, model"),
             ("gain_low_transistor_db", "dB", "low-gain gain at 900 MHz, transistors"),
             ("gain_low_model_db", "dB", "low-gain gain at 900 MHz, model"),
             ("gain_lp_transistor_db", "dB", "low-power gain at 900 MHz, transistors"),
             ("gain_lp_model_db", "dB", "low-power gain at 900 MHz, model"),
             ("step_transistor_db", "dB", "gain step, transistors"),
             ("step_model_db", "dB", "gain step, model"),
             ("step_lp_transistor_db", "dB", "gain step in low power, transistors"),
             ("step_lp_model_db", "dB", "gain step in low power, model"),
             ("cmrr_transistor_db", "dB", "common-mode rejection, transistors"),
             ("model_cmrr_db", "dB", "common-mode rejection, model"),
             ("cmrr_low_transistor_db", "dB", "low-gain rejection, transistors"),
             ("model_cmrr_low_db", "dB", "low-gain rejection, model"),
             ("cmrr_lp_transistor_db", "dB", "low-power rejection, transistors"),
             ("model_cmrr_lp_db", "dB", "low-power rejection, model"),
             ("cmrr_low_lp_transistor_db", "dB", "low-gain rejection in low power, transistors"),
             ("model_cmrr_low_lp_db", "dB", "low-gain rejection in low power, model"),
             ("ip1db_error_high_db", "dB", "1 dB point error, high gain"),
             ("ip1db_error_low_db", "dB", "1 dB point error, low gain"),
             ("ip1db_error_lp_db", "dB", "1 dB point error, low power"),
             ("ip1db_transistor_dbm", "dBm", "input 1 dB compression, transistors, short tone"),
             ("model_ip1db_dbm", "dBm", "input 1 dB compression, model, short tone"),
             ("ip1db_low_transistor_dbm", "dBm", "low-gain 1 dB compression, transistors, short tone"),
             ("model_ip1db_low_dbm", "dBm", "low-gain 1 dB compression, model, short tone"),
             ("ip1db_lp_transistor_dbm", "dBm", "low-power 1 dB compression, transistors, short tone"),
             ("model_ip1db_lp_dbm", "dBm", "low-power 1 dB compression, model, short tone"),
             ("iip3_dbm", "dBm", "two-tone IIP3 at 896 and 904 MHz, -30 dBm each, model"),
             ("iip3_low_dbm", "dBm", "low-gain two-tone IIP3, -20 dBm each, model"),
             ("model_nf_db", "dB", "noise figure from the model's vn"),
             ("transistor_nf_db", "dB", "noise figure, transistors"),
             ("model_nf_lp_db", "dB", "low-power noise figure from the model's vn"),
             ("transistor_nf_lp_db", "dB", "low-power noise figure, transistors"))
    lines += ["The model bench of the sign-off prints the figures in the following table beside the rows model and "
              "model_ip1db, in full-power high gain, full-power low gain and low-power high gain. Its short stepped tone runs on the transistors and on the model "
              "from 2.5 dB below the model's own 1 dB point to 5 dB past it, each against its own ac gain. The p1db "
              "benches' sweeps start from a small step instead, so their 1 dB points are given beside.", ""]
    lines += table(["figure"] + corners + ["unit", "meaning"],
                   [[f"model.{name}"] + [number(printed("model", corner, name)) for corner in corners] + [unit, meaning]
                    for name, unit, meaning in model]
                   + [["p1db.ip1db_dbm"] + [number(printed("p1db", corner, "ip1db_dbm")) for corner in corners]
                      + ["dBm", "input 1 dB compression, transistors, p1db bench"],
                      ["p1db_low.ip1db_dbm"] + [number(printed("p1db_low", corner, "ip1db_dbm")) for corner in corners]
                      + ["dBm", "low-gain 1 dB compression, transistors, p1db_low bench"]])
    errors = [printed("model", corner, "ip1db_error_db") for corner in corners]
    limit = rows["model_ip1db"]["max"]
    iip3_limit = rows["model_iip3"]["max"]
    two_tone = {name: printed("model", "tt", name) for name in (
        "iip3_dbm", "iip3_transistor_dbm", "iip3_low_dbm", "iip3_low_transistor_dbm", "iip3_error_db")}
    lines += ["", f"The model's 1 dB point lies within {max(errors):.2f} dB of the transistors' in the three modes at "
              f"every corner (row model_ip1db, at most {limit:g} dB). At tt the bench also runs two tones at 896 and "
              "904 MHz on the transistors and on the model, and reads IM3 by a least-squares fit of every product "
              f"up to seventh order. The transistors' IIP3 is {two_tone['iip3_transistor_dbm']:.1f} dBm in high gain "
              f"and {two_tone['iip3_low_transistor_dbm']:.1f} dBm in low gain, the model's "
              f"{two_tone['iip3_dbm']:.1f} and {two_tone['iip3_low_dbm']:.1f} dBm, so they agree within "
              f"{two_tone['iip3_error_db']:.2f} dB (row model_iip3, at most {iip3_limit:g} dB, tt only). The "
              "fifth-order term across the tank is what brings the model's IIP3 to the amplifier's, because the "
              "followers' knee is sharper than a cubic's."]
    if max(errors) > limit or two_tone["iip3_error_db"] > iip3_limit:
        lines += ["", "A model row misses here, so the model's IIP3 does not stand for the whole amplifier."]

    lines += ["", "The parameter defaults in model/ribtune.va, but for the switching width vswitch, are placeholders, "
              "not a fit at any corner: the model agrees with the transistors only with the fitted values of the "
              "corner. The model bench of the sign-off fits every parameter at each corner and prints it in the "
              "unit given, which the model takes in SI units (a gm1 of 30 mS is gm1=30m). The following table "
              "gives them as printed, by mode.", ""]
    lines += table(["parameter", "printed as"] + corners + ["unit", "meaning"],
                   [[parameter, f"model.{name}"] + [number(printed("model", corner, name), 5) for corner in corners]
                    + [unit, meaning] for parameter, name, unit, meaning in fitted_parameters()])

    netcap = record("netcap")["netcap"]["tt"]
    lines += ["", "### 7.5 Drawn core", "",
              "The record doc/runs/netcap.txt gives the extracted capacitance of each pair of nets of the drawn core "
              "in the following table.", ""]
    lines += table(["pair", "first net (fF)", "second net (fF)", "difference (%)"], [
        [f"{first}, {second}", number(netcap[f"cap_{first}_ff"]), number(netcap[f"cap_{second}_ff"]),
         number(netcap[f"cap_{key}_diff_pct"], 2)]
        for key, first, second in (("g", "gp", "gn"), ("s", "sp", "sn"), ("d", "dp", "dn"), ("x1", "x1p", "x1n"))])
    printed_lines = [VALUE.match(line) for line in (RECORDS / "netcap.txt").read_text().splitlines()]
    couplings = [(match[1], float(match[2])) for match in printed_lines if match and match[1].startswith("cc_")]
    pairs = [couplings[index:index + 3] for index in range(0, len(couplings) - 2, 3)
             if couplings[index + 2][0].endswith("_diff_ff")]
    worst = dict(couplings)
    if not pairs or "cc_worst_ratio" not in worst or "cc_shared_worst_ratio" not in worst:
        fail("doc/runs/netcap.txt holds no coupling pairs")
    lines += ["", "Supply ripple reaches both halves' x1, dp and dn nets as common mode, so every mirrored pair of "
              "couplings between the halves' nets must agree within 10 percent or 0.5 fF, whichever is larger "
              "(row coupling of signoff/lna_core.toml). The following table gives each pair from the same record.", ""]
    lines += table(["coupling", "value (fF)", "mirror image", "value (fF)", "difference (fF)"],
                   [[first[3:-3].replace("_", " to "), number(first_value), second[3:-3].replace("_", " to "),
                     number(second_value), number(difference, 3)]
                    for (first, first_value), (second, second_value), (_, difference) in pairs])
    lines += ["", f"The largest difference uses {worst['cc_worst_ratio']:.2f} of its allowance between the halves' "
              f"nets, and {worst['cc_shared_worst_ratio']:.2f} for each half's nets against the shared nets."]
    lines += ["", "The capacitance-only extraction leaves out the gate resistance. Each 5 um finger is contacted at "
              "both ends, about 22 ohm as a distributed gate, so each 40-finger half carries about 0.6 ohm, which "
              "costs about 0.05 dB of noise figure."]

    lines += ["", "## 8. Gain step", "",
              "The pin low_gain selects a mode with about 11 dB less gain for strong signals. Steering cascodes "
              "MG1 and MG2 (280 um each, 1.4 times M3) sit beside the cascodes M3 and M4 on the same source node, "
              "with their drains at vdd and their gates on steer, which lna_bias drives to vdd when en and "
              "low_gain are both high. The signal current then divides between each cascode and its steering "
              "device, and about three quarters of it returns to vdd without reaching the tank. steer is "
              "decoupled to vss by a 5.4 pF cap_cmim, so that the common mode divides as the differential "
              "signal does. The input match and the pair's bias are unchanged, and the low-gain rows are given "
              "with the others in Section 4.", "",
              "The benches of the sign-off print the figures in the following table beside the low-gain rows. "
              "The switch bench raises low_gain at 40 ns and lowers it at 160 ns under a -40 dBm tone.", ""]
    step_figures = (("ac", "gain_low_min_db", "dB", "lowest low-gain gain, 880 to 920 MHz"),
                    ("switch", "step_db", "dB", "step of the tone's output amplitude"),
                    ("switch", "settle_rise_ns", "ns", "settling after low_gain rises"),
                    ("switch", "settle_fall_ns", "ns", "settling after low_gain falls"),
                    ("switch", "idd_high_ma", "mA", "supply current before the rising edge"),
                    ("switch", "idd_low_ma", "mA", "supply current in low gain"),
                    ("p1db_low", "m3_vds_peak_v", "V", "M3 peak Vds at the low-gain 1 dB step"),
                    ("p1db_low", "sink_vds_min_v", "V", "sinks' lowest Vds at the low-gain 1 dB step"))
    lines += table(["figure"] + corners + ["unit", "meaning"],
                   [[f"{bench}.{name}"] + [number(printed(bench, corner, name)) for corner in corners] + [unit, meaning]
                    for bench, name, unit, meaning in step_figures])

    lines += ["", "## 9. Low-power mode", "",
              "The pin low_power selects a mode that meets the specification at under half the supply current. "
              "lna_bias then cuts three of the five output legs of the replica mirror and four of the eight units "
              "of the followers' sink reference, so the pair runs at 0.4 and the followers at 0.5 of their "
              "full-power current from the same 100 uA bench current, and the trims act as fractions of either "
              "mode's current. lna_core and lna_buffer are unchanged. The low-power rows are given with the "
              "others in Section 4, and the noise figure at ss_hot is the binding one.", "",
              "The benches of the sign-off print the figures in the following table beside the low-power rows. "
              "The power bench enables the amplifier from rest with no tone, raises low_power at 1 us and lowers "
              "it at 3 us. Low gain in low power is recorded only.", ""]
    lp_figures = (("power", "idd_lp_ma", "mA", "supply current in low power"),
                  ("power", "idd_full_ma", "mA", "supply current in full power, same run"),
                  ("power", "settle_rise_ns", "ns", "settling within 2 % after low_power rises"),
                  ("power", "settle_fall_ns", "ns", "settling within 2 % after low_power falls"),
                  ("ac_lp", "gain_step_db", "dB", "gain step in low power"),
                  ("ac_lp", "cmrr_low_db", "dB", "low-gain rejection in low power"),
                  ("ac_lp", "supply_dm_db", "dB", "supply ripple to differential output in low power"),
                  ("p1db_lp", "m3_vds_peak_v", "V", "M3 peak Vds at the low-power 1 dB step"),
                  ("p1db_lp", "sink_vds_min_v", "V", "sinks' lowest Vds at the low-power 1 dB step"),
                  ("sparam_lp", "k_cm_min", "", "common-mode Rollett K in low power"))
    lines += table(["figure"] + corners + ["unit", "meaning"],
                   [[f"{bench}.{name}"] + [number(printed(bench, corner, name)) for corner in corners] + [unit, meaning]
                    for bench, name, unit, meaning in lp_figures])
    lines += ["", "The curves below give the gain and the noise figure across the band in both power modes at the "
              "five corners (`make plots`).", "", "![gain and noise figure in both power modes](plots/power_modes.png)"]

    cold_hot = [corner["name"] for corner in corner_list if corner["temp"] in (-40, 85)]
    ratings = {name: absolute_maximum(name, corners if name != "absmax_off" else cold_hot)
               for name, _ in ABSMAX}
    limits = sorted({limit for found, _ in ratings.values() for _, _, _, limit in found.values()})
    lines += ["", "## 10. Absolute maximum input", "",
              "The absolute maximum input is the highest step of a 900 MHz tone, stepped in 2 dB of available "
              "power from the 100 ohm source, at which no device of lna_core or lna_buffer passes the kit's safe "
              "operating limit between any two of its terminals. The kit's sg13_lv model cards state those limits "
              "as the parameters VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX "
              f"({' and '.join(f'{limit:g} V' for limit in limits)} in the records), which the reduction reads "
              "from the kit's model file. Each step lasts 20 periods, and every net "
              "of both blocks is taken over the whole step. The disabled amplifier is driven with en held low "
              "for the whole run, as by a nearby transmitter or blocker, at the corners of -40 and 85 C. The "
              "following table gives the highest such step at each corner.", ""]
    lines += table(["mode"] + corners + ["unit"],
                   [[label] + [f"{ratings[name][0][corner][0]:g}" if corner in ratings[name][0] else ""
                               for corner in corners] + ["dBm"]
                    for name, label in ABSMAX])
    lines += ["", "The rating of each mode is the lowest step over its corners. The following table gives it with "
              "the corner that sets it, the device and terminals that pass the limit first there, and the record "
              "in doc/runs that holds the run.", ""]
    body, commands = [], []
    for name, label in ABSMAX:
        found, run = ratings[name]
        lowest = min(level for level, _, _, _ in found.values())
        setting = [corner for corner, (level, _, _, _) in found.items() if level == lowest]
        causes = "; ".join(f"{found[corner][2]} at {found[corner][1]:g} dBm" for corner in setting)
        body.append([label, f"{lowest:g}", ", ".join(setting), causes, f"doc/runs/{name}.txt"])
        commands += run
    lines += table(["mode", "absolute maximum input (dBm)", "corner", "first past its limit", "record"], body)
    for name, bench, label in (("absmax", "p1db", "high gain"), ("absmax_lp", "p1db_lp", "low power")):
        compression = {corner: printed(bench, corner, "ip1db_dbm") for corner in ratings[name][0]}
        early = [(corner, level, compression[corner])
                 for corner, (level, _, _, _) in ratings[name][0].items() if compression[corner] > level]
        if early:
            cases = "; ".join(f"{corner}, rated {level:g} dBm against a 1 dB point of {compression:.1f} dBm "
                              f"({bench} bench), low gain rated "
                              f"{ratings['absmax_low'][0][corner][0] - level:g} dB higher"
                              for corner, level, compression in early)
            lines += ["", f"In {label} a device passes the kit's limit before the amplifier compresses at these "
                      f"corners: {cases}. There the amplifier reaches its 1 dB point only past the kit's limit. "
                      "This is a limit of use, and the low-gain mode is the one for strong signals."]
    lines += ["", "The records were made by the commands below (`make records`).", "", "```"] + commands + ["```"]

    lines += ["", "## 11. Stability and start-up", "",
              "ribtune has no feedback amplifier and no self-biased block. The pair's bias is mirrored from the "
              "bench current through the replica, so it needs no start-up circuit. Differential stability is the "
              "row k, with mu beside it. Common-mode stability is shown by the common-mode Rollett K of the same "
              "four-port (Section 7.1), and by the function bench, which enables the amplifier from rest at every "
              "corner, checks that the gates have settled to within 1 mV of rg at 0.9 us, and then measures the "
              "gain of a 900 MHz tone. That bench is also the start-up check from en.",
              "", "## 12. Curves", "",
              "The curves below are made by `make plots` from simulations at the five corners of the sign-off, "
              "and the layout pictures by `make layout-png`.", "",
              "![gain and match](plots/gain_s11.png)", "",
              "![gain and match in both gain modes](plots/gain_modes.png)", "",
              "![gain and noise figure in both power modes](plots/power_modes.png)", "",
              "![noise figure](plots/noise.png)", "",
              "![compression](plots/compression.png)", "",
              "![rejection](plots/cmrr.png)", "",
              "![layout of lna_core](plots/lna_core_layout.png)", "",
              "![layout of lna_buffer](plots/lna_buffer_layout.png)", "",
              "![layout of lna_bias](plots/lna_bias_layout.png)"]

    OUT.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
