# -----------------------------------------------------------------------------
# loop.py  servo bench: the replica servo's loop broken at VCTL
# -----------------------------------------------------------------------------

# The servo's output devices, M2 and N2 of bhal_servo, drive VCTL, which
# also holds the load gates of the replica and both OTAs, the loop
# capacitors and their wiring. The bench splits that node in the netlist
# that it is given: the drains of M2 and N2 go to a new node VCTLS, brought
# out of bhal as its last port, and the rest stays on VCTL. servo.sp joins
# the two through VLX and drives VCTL with ILX, so both sides keep their
# loads, and the loop gain follows from the two injections
# (measure.loop_gain). servo_known.sp runs the same injections on a loaded
# two-pole loop whose margin is known in closed form.

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from bhal import measure
from bhal.raw import RawFileError, last_plot

ROOT     = Path(__file__).resolve().parent.parent
BENCHES  = ROOT / "benches"
SERVO_SCHEMATIC = ROOT / "build" / "netlist" / "bhal_replica.spice"

TOP        = "bhal"
SERVO      = "bhal_servo"
SERVO_OUT  = "OUT"
SPLIT_NODE = "VCTLS"

_ERROR   = re.compile(r"\berror\b", re.IGNORECASE)
_PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class LoopError(Exception):
    pass


# =============================================================================
# Netlist
# =============================================================================

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# An instance's nodes run up to its model or subcircuit, the last token
# before the first parameter.
def instance(line):
    tokens = line.split()
    end = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
    if end < 3:
        return None
    return tokens, tokens[1:end - 1], tokens[end - 1], end - 1


def parameters(tokens):
    values = {}
    for token in tokens:
        key, _, value = token.partition("=")
        try:
            values[key.lower()] = float(value)
        except ValueError:
            pass
    return values


def device_width(line):
    tokens, _, _, model_at = instance(line)
    values = parameters(tokens[model_at + 1:])
    if "w" not in values:
        raise LoopError(f"no width in '{line.strip()}'")
    return values["w"] * values.get("m", 1.0) * values.get("mult", 1.0)


class Cell:
    def __init__(self, header):
        tokens = header.split()
        self.name = tokens[1]
        self.ports = [token for token in tokens[2:] if "=" not in token]
        self.params = [token for token in tokens[2:] if "=" in token]
        self.body = []

    def text(self):
        return "\n".join([" ".join([".subckt", self.name] + self.ports + self.params)]
                         + self.body + [".ends"])


def parse(text):
    items, cell = [], None
    for line in logical_lines(text):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if cell is not None:
                raise LoopError(f"nested .subckt at '{line.strip()}'")
            cell = Cell(line)
        elif word == ".ends":
            if cell is None:
                raise LoopError(".ends without .subckt")
            items.append(cell)
            cell = None
        elif cell is not None:
            cell.body.append(line)
        else:
            items.append(line)
    if cell is not None:
        raise LoopError(f"subcircuit {cell.name} has no .ends")
    return items


def cells_of(items):
    cells = {}
    for item in items:
        if isinstance(item, Cell):
            key = item.name.lower()
            if key in cells:
                raise LoopError(f"subcircuit {item.name} is defined twice")
            cells[key] = item
    return cells


def is_net(name, leaf):
    name = name.lower()
    return name == leaf or name.endswith("_" + leaf)


# M2 and N2 of bhal_servo in a flat netlist: M2 a PMOS from the servo's tail
# TS to a net other than D1 (the tail device runs to VDD, shorted dummies
# to TS itself), N2 an NMOS gated by D1 that is not D1's diode.
def output_devices(cell):
    found = []
    for index, line in enumerate(cell.body):
        if not line[:1] in "xXmM":
            continue
        parsed = instance(line)
        if parsed is None or len(parsed[1]) != 4:
            continue
        _, (drain, gate, source, _), model, _ = parsed
        model = model.lower()
        ends = (drain, source)
        if "pfet" in model and any(is_net(n, "xs_ts") for n in ends):
            out = [n for n in ends if not is_net(n, "xs_ts")]
            if len(out) == 1 and not is_net(out[0], "xs_d1") and out[0].lower() != "vdd":
                found.append(("pfet", index, out[0]))
        elif "nfet" in model and is_net(gate, "xs_d1"):
            out = [n for n in ends if not is_net(n, "xs_d1") and n.lower() != "vss"]
            if len(out) == 1:
                found.append(("nfet", index, out[0]))
    return found


def schematic_widths(path=SERVO_SCHEMATIC):
    try:
        items = parse(Path(path).read_text())
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}") from None
    servo = cells_of(items).get(SERVO)
    if servo is None:
        raise LoopError(f"{path} has no {SERVO}")
    widths = {}
    for line in servo.body:
        name = line.split()[0].upper() if line.split() else ""
        if name in ("XM2", "XN2"):
            widths["pfet" if name == "XM2" else "nfet"] = device_width(line)
    if set(widths) != {"pfet", "nfet"}:
        raise LoopError(f"{SERVO} in {path} lacks XM2 or XN2")
    return widths


# lines of cell that place the subcircuit name
def placements(cell, name):
    found = []
    for k, line in enumerate(cell.body):
        parsed = instance(line) if line[:1] in "xX" else None
        if parsed and parsed[2].lower() == name:
            found.append(k)
    return found


def rewire(line, old, new):
    tokens, nodes, _, model_at = instance(line)
    tokens[1:model_at] = [new if node == old else node for node in nodes]
    return " ".join(tokens)


def add_node(line, node):
    tokens, _, _, model_at = instance(line)
    return " ".join(tokens[:model_at] + [node] + tokens[model_at:])


# Split VCTL at the servo's output and bring the servo's side out of TOP as
# SPLIT_NODE. The servo is one instance of bhal_servo in a hierarchical
# netlist, or its devices in a flat one; exactly one cell may hold it. A flat
# netlist's M2 and N2 must add up to the schematic's widths.
def split_at_servo(items, widths=None):
    cells = cells_of(items)
    if TOP not in cells:
        raise LoopError(f"no subcircuit {TOP} among the cells")
    holders = []
    for cell in cells.values():
        if cell.name.lower() == SERVO:
            continue
        if any(node.lower() == SPLIT_NODE.lower() for node in cell.ports):
            raise LoopError(f"{cell.name} already has a port {SPLIT_NODE}")
        instances = placements(cell, SERVO)
        devices = output_devices(cell)
        if instances or devices:
            holders.append((cell, instances, devices))
    if len(holders) != 1:
        names = ", ".join(cell.name for cell, _, _ in holders) or "none"
        raise LoopError(f"the servo's output must lie in one cell, found in: {names}")

    cell, instances, devices = holders[0]
    if instances:
        if len(instances) != 1 or devices:
            raise LoopError(f"{cell.name} holds {len(instances)} {SERVO} instances "
                            f"and {len(devices)} loose output devices")
        servo = cells.get(SERVO)
        if servo is None:
            raise LoopError(f"{cell.name} places {SERVO}, which is not defined")
        upper = [port.upper() for port in servo.ports]
        if SERVO_OUT not in upper:
            raise LoopError(f"{SERVO} has no port {SERVO_OUT}")
        index = instances[0]
        _, nodes, _, _ = instance(cell.body[index])
        out = nodes[upper.index(SERVO_OUT)]
        cell.body[index] = rewire(cell.body[index], out, SPLIT_NODE)
    else:
        outs = {node.lower() for _, _, node in devices}
        if len(outs) != 1:
            raise LoopError(f"the servo's output devices in {cell.name} drive "
                            f"{len(outs)} nets: {', '.join(sorted(outs))}")
        expected = widths or schematic_widths()
        for kind in ("pfet", "nfet"):
            drawn = sum(device_width(cell.body[index]) for k, index, _ in devices if k == kind)
            if abs(drawn - expected[kind]) > 1e-3 * expected[kind]:
                raise LoopError(f"{cell.name}: servo output {kind}s total {drawn:g} um, "
                                f"the schematic's {expected[kind]:g} um")
        out = devices[0][2]
        for _, index, _ in devices:
            cell.body[index] = rewire(cell.body[index], out, SPLIT_NODE)
    if out.upper() != "VCTL":
        raise LoopError(f"the servo drives {out} in {cell.name}, not VCTL")

    # thread the new node up to TOP through every cell that places a changed one
    cell.ports.append(SPLIT_NODE)
    changed, done = [cell.name.lower()], set()
    while changed:
        name = changed.pop()
        done.add(name)
        for parent in cells.values():
            places = placements(parent, name)
            for k in places:
                parent.body[k] = add_node(parent.body[k], SPLIT_NODE)
            if places and parent.name.lower() not in done:
                parent.ports.append(SPLIT_NODE)
                changed.append(parent.name.lower())
    if TOP not in done:
        raise LoopError(f"{cell.name} is not placed in {TOP}")
    return items


# =============================================================================
# Cells for the run
# =============================================================================

# The header's own model lines stay; the project's netlists that it
# includes join the cells, so that the split reaches them. The top comes
# from spice/bhal.spice where the cells do not hold it.
def cells_text(header, netlist):
    kept, cells = [], [netlist.read_text()]
    for line in header.read_text().splitlines():
        tokens = line.split()
        if len(tokens) == 2 and tokens[0].lower() == ".include":
            path = Path(tokens[1].strip("'\""))
            path = path if path.is_absolute() else ROOT / path
            if ROOT in path.resolve().parents:
                cells.append(path.read_text())
                continue
        kept.append(line)
    items = parse("\n".join(cells))
    if TOP not in cells_of(items):
        items += parse((ROOT / "spice" / f"{TOP}.spice").read_text())
    items = split_at_servo(items)
    body = [item.text() if isinstance(item, Cell) else item for item in items]
    return "\n".join(["* servo bench cells, written by bhal.loop: VCTL split at the servo"]
                     + kept + body) + "\n"


# =============================================================================
# Runs
# =============================================================================

def run_deck(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{deck.stem}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=environment).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if _ERROR.search(line)]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit status {status}"
        raise LoopError(f"{deck.name}: ngspice failed ({detail.strip()}), see {log}")
    printed = {}
    for line in text.splitlines():
        match = _PRINTED.match(line)
        if match:
            try:
                printed[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return printed


def read_loop(folder):
    try:
        driven = last_plot(folder / "servo_v.raw", "AC")
        injected = last_plot(folder / "servo_i.raw", "AC")
        freq = driven.scale.real
        if injected.scale.size != freq.size or (injected.scale.real != freq).any():
            raise LoopError(f"{folder}: the two injections have different frequency axes")
        tv = -driven.vector("v(vctls)") / driven.vector("v(vctl)")
        current = injected.vector("i(vlx)")
        ti = -current / (current + 1.0)
        return measure.phase_margin(freq, measure.loop_gain(tv, ti))
    except (RawFileError, measure.MeasureError) as error:
        raise LoopError(str(error)) from None


def servo(folder, header, netlist):
    known_folder = folder / "known"
    exact = run_deck(BENCHES / "servo_known.sp", known_folder)
    for name in ("known_exact_pm_deg", "known_exact_ugf_hz"):
        if name not in exact:
            raise LoopError(f"servo_known.sp printed no {name}, see {known_folder}")
    known = read_loop(known_folder)

    (folder / "servo_cells.spice").write_text(cells_text(header, netlist))
    printed = run_deck(BENCHES / "servo.sp", folder)
    if "trim_best" not in printed:
        raise LoopError(f"servo.sp printed no trim_best, see {folder}")
    loop = read_loop(folder)

    return [("trim_best", f"{printed['trim_best']:.0f}"),
            ("dc_loop_db", f"{loop['dc_loop_db']:.2f}"),
            ("ugf_hz", f"{loop['ugf_hz']:.1f}"),
            ("pm_deg", f"{loop['pm_deg']:.2f}"),
            ("crossings", f"{loop['crossings']}"),
            ("known_pm_deg", f"{known['pm_deg']:.3f}"),
            ("known_exact_pm_deg", f"{exact['known_exact_pm_deg']:.3f}"),
            ("known_error_deg", f"{round(known['pm_deg'] - exact['known_exact_pm_deg'], 3) + 0.0:.3f}"),
            ("known_ugf_hz", f"{known['ugf_hz']:.1f}")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bhal.loop")
    parser.add_argument("bench", choices=["servo"])
    parser.parse_args(argv)
    names = ("DIR", "HEADER", "NETLIST")
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    try:
        if missing:
            raise LoopError(f"not run by signoff: {', '.join(missing)} unset")
        figures = servo(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                        Path(os.environ["SIGNOFF_NETLIST"]))
    except (LoopError, OSError) as error:
        print(f"bhal.loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
