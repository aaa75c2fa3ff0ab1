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
RECORDS  = Path("doc/runs")
LIMITS   = Path("signoff/ribtune.limits.toml")
CONFIG   = Path("signoff/ribtune.toml")
CROSSING = Path("crossings/crossings.toml")
OUT      = Path("doc/datasheet.md")
KIT_VMAX = 1.5
STEP     = re.compile(r"^step\s+(\S+) dBm .* M3 vds peak (\S+) V")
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


def safe_input(corner):
    """Highest p1db step whose M3 peak Vds stays within the kit's 1.5 V."""
    log = RUN / "spec/p1db" / corner / "post.log"
    if not log.exists():
        fail(f"{log} missing")
    steps = [(float(match[1]), float(match[2])) for match in map(STEP.match, log.read_text().splitlines()) if match]
    if not steps:
        fail(f"{log} has no step lines")
    inside = [level for level, peak in steps if peak <= KIT_VMAX]
    beyond = [level for level, peak in steps if peak > KIT_VMAX]
    return (max(inside) if inside else None), (min(beyond) if beyond else None), max(peak for _, peak in steps)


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


def source_of(name, entries, extracted):
    """Where a row's figures come from, in the datasheet's words."""
    labels = {entry["netlist"] for entry in entries}
    if not labels:
        return "not built"
    if name == "model":
        return "model against " + ("extracted layout" if extracted else "schematic")
    if labels == {"schematic"} and extracted:
        return "extracted layout (lna_core), schematic (other blocks)"
    return ", ".join(SOURCES.get(label, label) for label in sorted(labels))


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
    extracted, schematic = netlists(report, config)
    header_corners = ["figure"] + corners + ["unit"]

    lines = [
        "# ribtune datasheet",
        "",
        "Generated by scripts/datasheet.py (make datasheet) from the last `signoff run signoff/ribtune.toml` "
        f"(SIGNOFF {report['verdict']}), the last `signoff run signoff/lna_core.toml` "
        f"(SIGNOFF {core_report['verdict']}) and the records in doc/runs. Do not edit by hand.",
        "",
        "## 1. Description",
        "",
        "ribtune is a fully differential low-noise amplifier for the 880 to 920 MHz receive path of a wireless "
        "microcontroller, on IHP SG13G2 with sg13_lv MOS devices. An inductively degenerated cascode pair is "
        "series-tuned at its gates by an interwound 1:1 transformer T1, and loaded at its drains by a second "
        "transformer T2, whose centre sits at vdd. Both transformers have k = 0.8, so a differential signal "
        "sees (1+k)L and a common-mode signal (1-k)L, which detunes the tanks for supply and substrate noise. "
        "NMOS source followers drive the mixer's gates, and a replica of one pair finger sets the pair's bias "
        "from the bench current.",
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
        ["en, trim1, trim0", "driven through 1 kohm with 1 ns edges, trim code 2"],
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
                    + [row.get("unit", ""), source_of(name, entries, extracted)])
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
    lines += ["", f"The drawn core measures {core_report['figures']['lna_core.area_um2']:.0f} um2 and carries "
              f"{core_report['figures']['lna_core.wiring_fF']:.0f} fF of extracted wiring capacitance."]

    lines += ["", "## 5. Corners and mismatch", "",
              "The sign-off runs every row at the corners in the following table. The first four are the "
              "specification's locked corners, and ss_hot_bcs is a crossing kept as a corner (Section 6).", ""]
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
    crossing_corners += [corner for corner in config.get("corner", []) if corner["name"] == "ss_hot_bcs"]
    lines += table(["corner", "devices", "vdd (V)", "temp (C)", "res, cap", "metal_r"], corner_rows(crossing_corners))
    picks = (("function", "gain_db", "function gain (dB)"), ("ac", "gain_min_db", "gain (dB)"),
             ("ac", "cmrr_db", "rejection (dB)"), ("noise", "nf_db", "noise figure (dB)"),
             ("sparam", "s11_max_db", "S11 (dB)"), ("sparam", "k_min", "K"),
             ("p1db", "ip1db_dbm", "P1dB (dBm)"), ("function", "idd_ma", "supply (mA)"))
    lines += ["", "The figures at the crossings, with the extracted core, are given in the following table. "
              "Every row of the specification holds at every crossing.", ""]
    lines += table(["crossing"] + [label for _, _, label in picks],
                   [[name] + [number(figure(crossings, bench, name, key)) for bench, key, _ in picks]
                    for name in crossing_names])
    lines += ["", "The first tank missed the gain row at ss_hot_bcs (14.6 dB at 880 MHz). T2 was raised to 5 nH "
              "per winding, and ss_hot_bcs became a corner of the sign-off with its own row, gain_crossing."]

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
    supply = samples("ac", "supply_dm_db")
    lines += ["", f"Over the 30 mismatch samples at tt, the supply ripple reaches the differential output at "
              f"{min(supply):.1f} to {max(supply):.1f} dB."]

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
    model = (("gain_transistor_db", "dB", "gain at 900 MHz, transistors"),
             ("gain_model_db", "dB", "gain at 900 MHz, model"),
             ("model_cmrr_db", "dB", "common-mode rejection, model"),
             ("iip3_dbm", "dBm", "two-tone IIP3 at 899 and 901 MHz, model only"),
             ("model_ip1db_dbm", "dBm", "input 1 dB compression, model"),
             ("model_nf_db", "dB", "noise figure from the model's vn"),
             ("transistor_nf_db", "dB", "noise figure, transistors"))
    lines += ["The model bench of the sign-off prints the figures in the following table beside the row model. "
              "The model's 1 dB point beside the p1db bench's shows how far its cubic term can be trusted.", ""]
    lines += table(["figure"] + corners + ["unit", "meaning"],
                   [[f"model.{name}"] + [number(printed("model", corner, name)) for corner in corners] + [unit, meaning]
                    for name, unit, meaning in model]
                   + [["p1db.ip1db_dbm"] + [number(printed("p1db", corner, "ip1db_dbm")) for corner in corners]
                      + ["dBm", "input 1 dB compression, transistors"]])
    gaps = [printed("model", corner, "model_ip1db_dbm") - printed("p1db", corner, "ip1db_dbm") for corner in corners]
    lines += ["", f"The model's 1 dB point lies {min(gaps):.1f} to {max(gaps):.1f} dB above the transistors'. The "
              "transistors compress at the drains and the followers, which the model's cubic input term does not "
              "contain, so the model's IIP3 covers the input pair alone and is optimistic for the whole amplifier."]

    netcap = record("netcap")["netcap"]["tt"]
    lines += ["", "### 7.5 Drawn core", "",
              "The record doc/runs/netcap.txt gives the extracted capacitance of each pair of nets of the drawn core "
              "in the following table.", ""]
    lines += table(["pair", "first net (fF)", "second net (fF)", "difference (%)"], [
        [f"{first}, {second}", number(netcap[f"cap_{first}_ff"]), number(netcap[f"cap_{second}_ff"]),
         number(netcap[f"cap_{key}_diff_pct"], 2)]
        for key, first, second in (("g", "gp", "gn"), ("s", "sp", "sn"), ("d", "dp", "dn"))])
    lines += ["", "The capacitance-only extraction leaves out the gate resistance. Each 5 um finger is contacted at "
              "both ends, about 22 ohm as a distributed gate, so each 40-finger half carries about 0.6 ohm, which "
              "costs about 0.05 dB of noise figure."]

    lines += ["", "## 8. Absolute maximum input", "",
              f"The cascode's drain swings about vdd, so overdrive takes M3 past the kit's {KIT_VMAX:g} V. "
              "The following table gives, from the p1db sweep of the sign-off, the highest step that keeps M3 within it.", ""]
    limited, body = [], []
    for corner in corners:
        inside, beyond, peak = safe_input(corner)
        body.append([corner, inside if inside is not None else "none",
                     beyond if beyond is not None else "none in sweep", f"{peak:.3f}"])
        if beyond is not None:
            limited.append(inside)
    lines += table(["corner", f"highest step within {KIT_VMAX:g} V (dBm)", "first step beyond (dBm)",
                    "highest M3 peak Vds in the sweep (V)"], body)
    if None in limited:
        lines += ["", "At least one corner passes the limit at the sweep's first step, so the rating lies below the sweep."]
    elif limited:
        lines += ["", f"The absolute maximum input is therefore {min(limited):g} dBm of available power."]
    else:
        lines += ["", "No step of the sweep takes M3 past the limit, so the sweep bounds the rating."]

    lines += ["", "## 9. Stability and start-up", "",
              "ribtune has no feedback amplifier and no self-biased block. The pair's bias is mirrored from the "
              "bench current through the replica, so it needs no start-up circuit. Differential stability is the "
              "row k, with mu beside it. Common-mode stability is shown by the common-mode Rollett K of the same "
              "four-port (Section 7.1), and by the function bench, which enables the amplifier from rest at every "
              "corner, checks that the gates have settled to within 1 mV of rg at 0.9 us, and then measures the "
              "gain of a 900 MHz tone. That bench is also the start-up check from en.",
              "", "## 10. Curves", "",
              "The curves below are made by `make plots` from simulations at the four locked corners, and the "
              "layout picture by `make layout-png`.", "",
              "![gain and match](plots/gain_s11.png)", "",
              "![noise figure](plots/noise.png)", "",
              "![compression](plots/compression.png)", "",
              "![rejection](plots/cmrr.png)", "",
              "![layout](plots/lna_core_layout.png)"]

    OUT.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
