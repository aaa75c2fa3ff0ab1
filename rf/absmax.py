# ==========================================================================
# absmax.py  absolute maximum input from the devices' terminal voltages
# ==========================================================================

import argparse
import itertools
import re
from pathlib import Path

import numpy as np

import wrdata
from compress import LEVEL_TOLERANCE_DB, available_dbm, check_sweep, sweep_options
from tone import phasor
from wrdata import DataError

MOS_MODELS   = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS    = ("drain", "gate", "source", "bulk")
PAIRS        = tuple(itertools.combinations(range(len(TERMINALS)), 2))
# safe operating limit of each terminal pair, as the kit's model cards name it
PAIR_LIMITS  = {("drain", "gate"): "VGD_MAX", ("drain", "source"): "VDS_MAX",
                ("drain", "bulk"): "VDB_MAX", ("gate", "source"): "VGS_MAX",
                ("gate", "bulk"): "VGB_MAX", ("source", "bulk"): "VSB_MAX"}
LIMIT_VALUE  = re.compile(r"\b(V[GDS][SDB]_MAX)\s*=\s*(\S+)", re.IGNORECASE)
# Sample times are written to a few significant digits, so the run may end
# a small fraction of a period before the nominal end of the sweep.
EDGE_PERIODS = 1e-3
# instance of the top cell in benches/fixture.spice
DUT          = "xdut"


# --------------------------------------------------------------------------
# Netlists
# --------------------------------------------------------------------------

def statements(path):
    """Numbered statements of a SPICE file, continuations joined, comments dropped."""
    try:
        text = Path(path).read_text(encoding="ascii", errors="replace")
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from error
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            if not found:
                raise DataError(f"{path}: line {number} continues nothing")
            found[-1][1].extend(" ".join(fields)[1:].split())
            continue
        found.append((number, fields))
    return found


def subcircuits(path):
    """Ports and body statements of every .subckt in a file, by name."""
    cells, name = {}, None
    for number, fields in statements(path):
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise DataError(f"{path}: line {number} opens a .subckt inside {name}")
            if len(fields) < 3:
                raise DataError(f"{path}: line {number} is a .subckt with no name or ports")
            name = fields[1].lower()
            if name in cells:
                raise DataError(f"{path}: .subckt {name} is defined twice")
            cells[name] = ([field.lower() for field in fields[2:] if "=" not in field], [])
        elif keyword == ".ends":
            if name is None:
                raise DataError(f"{path}: line {number} closes no .subckt")
            name = None
        elif name is not None:
            cells[name][1].append((number, fields))
    if name is not None:
        raise DataError(f"{path}: .subckt {name} has no .ends")
    if not cells:
        raise DataError(f"{path}: no .subckt")
    return cells


def instances(body):
    """Subcircuit instances of a body as (number, name, nets, cell), nets and cell in lower case."""
    found = []
    for number, fields in body:
        if not fields[0].lower().startswith("x"):
            continue
        nodes = [field.lower() for field in itertools.takewhile(lambda field: "=" not in field, fields[1:])]
        if len(nodes) < 2:
            raise DataError(f"instance {fields[0]} on line {number} has no nets or no cell")
        found.append((number, fields[0], nodes[:-1], nodes[-1]))
    return found


def block_devices(path):
    """Cell name, ports and MOS devices (name, four nets) of a block netlist."""
    cells = subcircuits(path)
    if len(cells) != 1:
        raise DataError(f"{path}: {len(cells)} .subckt definitions, one block expected")
    (cell, (ports, body)), = cells.items()
    devices = []
    for number, name, nets, model in instances(body):
        if model not in MOS_MODELS:
            continue
        if len(nets) != len(TERMINALS):
            raise DataError(f"{path}: line {number}: {name} has {len(nets)} nets, "
                            f"{model} has {len(TERMINALS)} terminals")
        devices.append((name, nets))
    if not devices:
        raise DataError(f"{path}: .subckt {cell} holds no {' or '.join(MOS_MODELS)}")
    return cell, ports, devices


def top_cell(path):
    """Name, nets and instances of the top cell, the one .subckt of its file."""
    cells = subcircuits(path)
    if len(cells) != 1:
        raise DataError(f"{path}: {len(cells)} .subckt definitions, one top cell expected")
    (cell, (ports, body)), = cells.items()
    placed = instances(body)
    nets = set(ports)
    for _, _, instance_nets, _ in placed:
        nets.update(instance_nets)
    return cell, nets, placed


def device_columns(top_path, block_paths, ground):
    """Every device of the blocks with the column (or None at 0 V) of each terminal."""
    top, top_nets, placed = top_cell(top_path)
    unknown = sorted(set(ground) - top_nets)
    if unknown:
        raise DataError(f"{top_path}: --ground {', '.join(unknown)} is no net of {top}")

    devices = []
    for path in block_paths:
        cell, ports, members = block_devices(path)
        uses = [(name, nets) for _, name, nets, model in placed if model == cell]
        if len(uses) != 1:
            raise DataError(f"{top_path}: {top} places {cell} {len(uses)} times, once expected")
        instance, nets = uses[0]
        if len(nets) != len(ports):
            raise DataError(f"{top_path}: {instance} has {len(nets)} nets, {cell} has {len(ports)} ports")
        outside = dict(zip(ports, nets))

        for name, terminals in members:
            columns = []
            for net in terminals:
                if net in outside:
                    columns.append(None if outside[net] in ground else outside[net])
                else:
                    columns.append(f"{DUT}.{instance.lower()}.{net}")
            devices.append((f"{cell} {name}", terminals, columns))
    return devices


# --------------------------------------------------------------------------
# Safe operating limits
# --------------------------------------------------------------------------

def kit_limits(path):
    """Limit of each terminal pair from the model cards, the lowest where cards differ."""
    try:
        text = Path(path).read_text(encoding="ascii", errors="replace")
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from error
    found = {}
    for name, value in LIMIT_VALUE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise DataError(f"{path}: {name} = {value} is not a number") from None
        if not 0 < number < 10:
            raise DataError(f"{path}: {name} = {value} is no voltage limit")
        found.setdefault(name.upper(), []).append(number)
    limits = {}
    for pair, name in PAIR_LIMITS.items():
        if name not in found:
            raise DataError(f"{path}: no {name}, the limit of {pair[0]} to {pair[1]}")
        limits[pair] = min(found[name])
    return limits


# --------------------------------------------------------------------------
# Terminal voltages
# --------------------------------------------------------------------------

def worst_pair(devices, vectors, window, limits):
    """Voltage, limit, device and pair of the pair nearest or furthest past its limit."""
    best = (-np.inf, 0.0, 0.0, None, None)
    length = int(window.sum())
    for device, _, columns in devices:
        voltages = [np.zeros(length) if column is None else vectors[column][window]
                    for column in columns]
        for first, second in PAIRS:
            pair = (TERMINALS[first], TERMINALS[second])
            value = float(np.max(np.abs(voltages[first] - voltages[second])))
            if value - limits[pair] > best[0]:
                best = (value - limits[pair], value, limits[pair], device, f"{pair[0]} to {pair[1]}")
    return best[1:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Absolute maximum input of a stepped tone.")
    parser.add_argument("file")
    parser.add_argument("--top", required=True)
    parser.add_argument("--block", action="append", required=True)
    parser.add_argument("--ground", action="append", default=[])
    parser.add_argument("--limits", required=True,
                        help="model card file that holds the VGS_MAX to VSB_MAX limits")
    sweep_options(parser)
    args = parser.parse_args(argv)
    check_sweep(args)

    limits = kit_limits(args.limits)
    ground = {net.lower() for net in args.ground}
    devices = device_columns(args.top, args.block, ground)
    time, vectors = wrdata.read(args.file, names=("vsrc",), scale="time")
    for device, terminals, columns in devices:
        for net, column in zip(terminals, columns):
            if column is not None and column not in vectors:
                raise DataError(f"{args.file}: no column {column} for net {net} of {device}")
            if column is not None and np.iscomplexobj(vectors[column]):
                raise DataError(f"{args.file}: {column} is complex, a transient vector is expected")

    # per-step worst pair
    step_time = args.periods / args.freq
    end_of_sweep = args.t0 + args.steps * step_time
    if args.t0 < time[0] or end_of_sweep - time[-1] > EDGE_PERIODS / args.freq:
        raise DataError(f"{args.file}: data from {time[0]:.6e} to {time[-1]:.6e} s, "
                        f"the sweep runs from {args.t0:.6e} to {end_of_sweep:.6e} s")
    levels, results = [], []
    for step in range(args.steps):
        start = args.t0 + step * step_time
        end = start + step_time
        vsrc = phasor(time, vectors["vsrc"], args.freq, args.periods - args.settle, end)
        if abs(vsrc) == 0:
            raise DataError(f"step {step}: no tone in vsrc")
        nominal = args.start_dbm + step * args.step_db
        level = available_dbm(abs(vsrc), args.rsource)
        if abs(level - nominal) > LEVEL_TOLERANCE_DB:
            raise DataError(
                f"step {step}: source delivers {level:.2f} dBm, the sweep asks for "
                f"{nominal:.2f} dBm (check --t0, --start-dbm, --step-db, --rsource)")

        last = step == args.steps - 1
        window = (time >= start) & ((time <= end) if last else (time < end))
        if not window.any():
            raise DataError(f"step {step}: no samples between {start:.6e} and {end:.6e} s")
        levels.append(nominal)
        results.append(worst_pair(devices, vectors, window, limits))

    # highest step below the limits
    print(f"limits from {args.limits}: " + ", ".join(
        f"{PAIR_LIMITS[pair]} {value:g} V" for pair, value in limits.items()))
    passing = [step for step, (value, limit, _, _) in enumerate(results) if value > limit]
    for step, (value, limit, device, pair) in enumerate(results):
        line = f"step {levels[step]:6.1f} dBm  largest {value:.3f} V  {device} {pair}  limit {limit:g} V"
        if passing and step == passing[0]:
            line += "  (past it)"
        print(line)

    if not passing:
        raise DataError(f"no device passes its limit up to {levels[-1]:.1f} dBm, "
                        "so the maximum lies above the sweep")
    if passing[0] == 0:
        raise DataError(f"the first step, {levels[0]:.1f} dBm, already passes a limit, "
                        "so the maximum lies below the sweep")
    print(f"absmax_dbm = {levels[passing[0] - 1]:.4f}")
    return 0


if __name__ == "__main__":
    wrdata.run(main)
