"""Verilog behaviour views with specify delays from a Liberty file: python3 -m arh.verilog LIBERTY OUTDIR [CELL ...]"""

import math
import os
import re
import sys
from pathlib import Path

from liberty.parser import LibertyParser

from arh.logic import FunctionParser, LogicError, pins_of

GENERATOR = "arh/verilog.py"
TABLE_SIZE = 7
# transition 0.3294 ns and the fourth load of the near kit cell's axes
MIDDLE = 3
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class VerilogError(RuntimeError):
    pass


def text(value):
    return str(value.value if hasattr(value, "value") else value).strip().strip('"')


def source_label(liberty_path):
    """The Liberty path as the header names it, the same on every machine."""
    path = Path(liberty_path)
    if not path.is_absolute():
        return path.as_posix()
    resolved = path.resolve()
    try:
        return resolved.relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        pass
    kit = os.environ.get("PDK_ROOT")
    if kit:
        try:
            return "$PDK_ROOT/" + resolved.relative_to(Path(kit).resolve()).as_posix()
        except ValueError:
            pass
    return path.name


def read_library(liberty_path, names=None):
    path = Path(liberty_path)
    if not path.is_file():
        raise VerilogError(f"Liberty file {path} not found")
    parser = LibertyParser()
    if names:
        wanted = set(names)
        parser.set_cell_name_filter(lambda name: name in wanted)
    try:
        library = parser.parse_liberty(path.read_text())
    except Exception as error:
        raise VerilogError(f"{path}: cannot parse Liberty ({error})") from error

    found = {text(cell.args[0]): cell for cell in library.get_groups("cell")}
    missing = [name for name in names or [] if name not in found]
    if missing:
        raise VerilogError(f"{path}: no cell {', '.join(missing)}")
    if not found:
        raise VerilogError(f"{path}: no cell group")
    return {name: found[name] for name in names} if names else found


# Liberty function to Verilog

def emit(tree):
    kind, value = tree
    if kind == "pin":
        return value
    if kind == "const":
        return f"1'b{value}"
    if kind == "~":
        inner = emit(value)
        return f"~{inner}" if value[0] in ("pin", "const", "~") else f"~({inner})"
    # every nested operator is bracketed because Verilog ranks & above ^, the reverse of Liberty
    parts = [emit(term) if term[0] in ("pin", "const", "~") else f"({emit(term)})" for term in value]
    return f" {kind} ".join(parts)


def translate(function, inputs):
    try:
        tree = FunctionParser(function).parse()
    except LogicError as error:
        raise VerilogError(str(error)) from None
    unknown = sorted(pins_of(tree) - set(inputs))
    if unknown:
        raise VerilogError(f"function {function!r} names {', '.join(unknown)}, not an input pin")
    return emit(tree)


# specify delays

def numbers(group, key, where):
    raw = group.get_attributes(key)
    if len(raw) != 1:
        raise VerilogError(f"{where}: {len(raw)} {key} attributes, expected one")
    rows = raw[0] if isinstance(raw[0], list) else [raw[0]]
    table = []
    for row in rows:
        try:
            table.append([float(item) for item in text(row).replace("\\\n", "").split(",")])
        except ValueError as error:
            raise VerilogError(f"{where}: bad number in {key} ({error})") from error
    return table


def middle_entry(timing, table_name, where):
    tables = timing.get_groups(table_name)
    if len(tables) != 1:
        raise VerilogError(f"{where}: {len(tables)} {table_name} tables, expected one")
    where = f"{where} {table_name}"
    table = tables[0]
    transitions = numbers(table, "index_1", where)
    loads = numbers(table, "index_2", where)
    values = numbers(table, "values", where)
    shape = (len(values), *{len(row) for row in values})
    if (len(transitions), len(transitions[0]), len(loads), len(loads[0])) != (1, TABLE_SIZE, 1, TABLE_SIZE) \
            or shape != (TABLE_SIZE, TABLE_SIZE):
        raise VerilogError(f"{where}: table is {len(values)} by {'/'.join(str(len(row)) for row in values)} "
                           f"with {len(transitions[0])} by {len(loads[0])} indexes, "
                           f"expected {TABLE_SIZE} by {TABLE_SIZE}")
    value = values[MIDDLE][MIDDLE]
    if not math.isfinite(value) or value < 0:
        raise VerilogError(f"{where}: delay {value} at [{MIDDLE}][{MIDDLE}] is not a usable delay")
    return value, transitions[0][MIDDLE], loads[0][MIDDLE]


def arc_delay(timings, where):
    """Slowest rise and fall at the middle point over all timing groups of one input."""
    rise, fall, points = [], [], set()
    for timing in timings:
        kind = text(timing.get("timing_type", "combinational"))
        if kind != "combinational":
            raise VerilogError(f"{where}: timing_type {kind} is not supported")
        value, transition, load = middle_entry(timing, "cell_rise", where)
        rise.append(value)
        points.add((transition, load))
        value, transition, load = middle_entry(timing, "cell_fall", where)
        fall.append(value)
        points.add((transition, load))
    if len(points) != 1:
        raise VerilogError(f"{where}: timing groups disagree on the middle point {sorted(points)}")
    transition, load = points.pop()
    return max(rise), max(fall), transition, load, len(timings)


def cell_view(name, cell):
    """Ports, function and one specify arc per input of one Liberty cell."""
    if not IDENTIFIER.match(name):
        raise VerilogError(f"cell name {name!r} is not a Verilog identifier")
    if cell.get_groups("bus") or cell.get_groups("bundle"):
        raise VerilogError(f"cell {name}: bus and bundle pins are not supported")

    outputs, inputs = [], []
    for pin in cell.get_groups("pin"):
        if len(pin.args) != 1:
            raise VerilogError(f"cell {name}: pin group with names {pin.args} is not supported")
        pin_name = text(pin.args[0])
        if not IDENTIFIER.match(pin_name):
            raise VerilogError(f"cell {name}: pin name {pin_name!r} is not a Verilog identifier")
        direction = text(pin.get("direction", ""))
        if direction == "output":
            outputs.append(pin)
        elif direction == "input":
            inputs.append(pin_name)
        else:
            raise VerilogError(f"cell {name}: pin {pin_name} has direction {direction or 'none'}")
    if len(outputs) != 1:
        raise VerilogError(f"cell {name}: {len(outputs)} output pins, expected one")
    output = outputs[0]
    output_name = text(output.args[0])

    function = output.get("function")
    if function is None:
        raise VerilogError(f"cell {name}: output {output_name} has no function")
    expression = translate(text(function), inputs)

    groups = {pin_name: [] for pin_name in inputs}
    for timing in output.get_groups("timing"):
        related = text(timing.get("related_pin", "")).split()
        if not related:
            raise VerilogError(f"cell {name}: timing group without related_pin")
        for pin_name in related:
            if pin_name not in groups:
                raise VerilogError(f"cell {name}: timing group related to {pin_name}, not an input pin")
            groups[pin_name].append(timing)
    arcs = {}
    for pin_name in inputs:
        if not groups[pin_name]:
            raise VerilogError(f"cell {name}: no timing group for input {pin_name}")
        arcs[pin_name] = arc_delay(groups[pin_name], f"cell {name} arc {pin_name} -> {output_name}")
    return output_name, inputs, expression, arcs


def delay_text(value):
    # shortest text that reads back as the same double
    return repr(float(value))


def module(name, cell, label):
    output, inputs, expression, arcs = cell_view(name, cell)
    ports = ", ".join([output, *inputs])
    lines = [
        f"// Generated by {GENERATOR} from {label}; edit the generator or the Liberty, not this file.",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {name} ({ports});",
        f"  output {output};",
    ]
    if inputs:
        lines.append(f"  input {', '.join(inputs)};")
    lines += ["", f"  assign {output} = {expression};"]

    if arcs:
        transition, load = next(iter(arcs.values()))[2:4]
        lines += ["", "  specify", f"    // cell_rise and cell_fall at {transition:g} ns input transition and {load:g} pF load"]
        for pin_name, (rise, fall, _, _, count) in arcs.items():
            if count > 1:
                lines.append(f"    // {pin_name}: slowest of {count} timing groups for each edge")
            lines.append(f"    ({pin_name} => {output}) = ({delay_text(rise)}, {delay_text(fall)});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def verilog_delays(liberty_path, names=None):
    """{cell: {input: (rise_ns, fall_ns, transition_ns, load_pf)}} as written to the specify blocks."""
    delays = {}
    for name, cell in read_library(liberty_path, names).items():
        _, _, _, arcs = cell_view(name, cell)
        delays[name] = {pin_name: arc[:4] for pin_name, arc in arcs.items()}
    return delays


def write_views(liberty_path, out_dir, names=None):
    label = source_label(liberty_path)
    library = read_library(liberty_path, names)
    texts = {name: module(name, cell, label) for name, cell in library.items()}

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, body in texts.items():
        path = out_dir / f"{name}.v"
        path.write_text(body)
        written.append(path)
    return written


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m arh.verilog LIBERTY OUTDIR [CELL ...]", file=sys.stderr)
        return 2
    try:
        written = write_views(argv[0], argv[1], argv[2:] or None)
    except VerilogError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
