"""Verilog models from Liberty."""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

# specify delays are read from the tables here
SLEW_NS = 0.15
LOAD_PF = 0.01
GENERATOR = "python -m hvcol.verilog"


class VerilogError(ValueError):
    pass


def _name(group) -> str:
    return str(group.args[0]).strip('"')


def _floats(text) -> np.ndarray:
    parts = [x for x in re.split(r"[,\s]+", str(text).strip('"').strip()) if x]
    try:
        return np.array([float(x) for x in parts])
    except ValueError:
        raise VerilogError(f"unreadable numbers {text!r}") from None


def table_value(table, slew_ns: float, load_pf: float) -> float:
    """A delay table read at one slew and load, bilinear between grid points."""
    slews = _floats(table["index_1"][0])
    loads = _floats(table["index_2"][0])
    rows = [_floats(r) for r in table["values"]]
    if len(rows) != len(slews) or any(len(r) != len(loads) for r in rows):
        raise VerilogError(f"table of {len(rows)} rows does not match its indices")
    values = np.array(rows)
    if not (slews[0] <= slew_ns <= slews[-1] and loads[0] <= load_pf <= loads[-1]):
        raise VerilogError(f"slew {slew_ns} ns or load {load_pf} pF lies outside the table")

    # interpolate along load, then along slew
    by_slew = np.array([np.interp(load_pf, loads, row) for row in values])
    return float(np.interp(slew_ns, slews, by_slew))


def expression(function: str) -> str:
    """A Liberty function as a Verilog expression."""
    text = function.strip().strip('"')
    if text in ("0", "1"):
        return f"1'b{text}"
    if not re.fullmatch(r"[A-Za-z0-9_!&|^()*+ ]+", text):
        raise VerilogError(f"function {function!r} is not written in ! & | ^ ( )")
    return text.replace("!", "~").replace("*", "&").replace("+", "|")


def enable_expression(three_state: str) -> str:
    """The condition that drives a three-state output: its Liberty three_state negated."""
    text = three_state.strip().strip('"').strip()
    if re.fullmatch(r"!\s*[A-Za-z_][A-Za-z0-9_]*", text):
        return text[1:].strip()
    return f"~({expression(text)})"


def _delays(name: str, out: str, timing) -> tuple[float, float]:
    """cell_rise and cell_fall of one timing group at the stated slew and load."""
    rise = timing.get_groups("cell_rise")
    fall = timing.get_groups("cell_fall")
    if len(rise) != 1 or len(fall) != 1:
        raise VerilogError(f"{name}: arc to {out} lacks cell_rise or cell_fall")
    return table_value(rise[0], SLEW_NS, LOAD_PF), table_value(fall[0], SLEW_NS, LOAD_PF)


def _delay(name: str, out: str, timing, edge: str) -> float:
    """cell_rise or cell_fall of one timing group at the stated slew and load."""
    found = timing.get_groups(f"cell_{edge}")
    if len(found) != 1:
        raise VerilogError(f"{name}: arc to {out} lacks cell_{edge}")
    return table_value(found[0], SLEW_NS, LOAD_PF)


def _paths(name: str, out: str, timings, data: str | None = None) -> list[str]:
    """One path per related pin; an enable pin's six delays: 01, 10, 0z, z1, 1z, z0.

    A latch's enable edge passes its data, `data`; its clear sets the output to 0 on the
    clearing edge, with one delay.
    """
    paths, switched = [], {}
    for t in timings:
        pin = str(t["related_pin"]).strip('"')
        kind = str(t["timing_type"] or "combinational").strip('"')
        sense = str(t["timing_sense"] or "").strip('"')
        if kind in ("rising_edge", "falling_edge"):
            if data is None:
                raise VerilogError(f"{name}: {kind} of {pin} to {out} without a latch's data")
            r, f = _delays(name, out, t)
            edge = "posedge" if kind == "rising_edge" else "negedge"
            paths.append(f"    ({edge} {pin} => ({out} +: {data})) = ({r:.3f}, {f:.3f});")
            continue
        if kind == "clear":
            edge = {"positive_unate": "negedge", "negative_unate": "posedge"}.get(sense)
            if edge is None:
                raise VerilogError(f"{name}: clear of {pin} to {out} has sense {sense!r}")
            paths.append(f"    ({edge} {pin} => ({out} +: 1'b0)) = {_delay(name, out, t, 'fall'):.3f};")
            continue
        if kind == "combinational" and data is not None and not t.get_groups("cell_fall"):
            # a latch's clear released into the open latch: the output rises to its data
            edge = {"positive_unate": "posedge", "negative_unate": "negedge"}.get(sense)
            if edge is None:
                raise VerilogError(f"{name}: rising arc of {pin} to {out} has sense {sense!r}")
            paths.append(f"    ({edge} {pin} => ({out} +: {data})) = {_delay(name, out, t, 'rise'):.3f};")
            continue
        r, f = _delays(name, out, t)
        if kind == "combinational":
            paths.append(f"    ({pin} => {out}) = ({r:.3f}, {f:.3f});")
        elif kind in ("three_state_enable", "three_state_disable"):
            switched.setdefault(pin, {})[kind] = (r, f)
        else:
            raise VerilogError(f"{name}: timing_type {kind} of {pin} to {out} is not modelled")
    for pin, kinds in switched.items():
        if set(kinds) != {"three_state_enable", "three_state_disable"}:
            raise VerilogError(f"{name}: {pin} to {out} needs both an enable and a disable arc")
        (z1, z0), (to_z_from_0, to_z_from_1) = (kinds["three_state_enable"],
                                                kinds["three_state_disable"])
        six = (z1, z0, to_z_from_0, z1, to_z_from_1, z0)
        paths.append(f"    ({pin} => {out}) = ({', '.join(f'{d:.3f}' for d in six)});")
    return paths


def centre_value(table) -> float:
    """A constraint table at its centre point: the middle entry along each index."""
    if table["index_1"] is None:
        raise VerilogError("constraint table has no index_1")
    first = _floats(table["index_1"][0])
    rows = [_floats(r) for r in table["values"]]
    if table["index_2"] is None:
        # one index: one row along it
        if len(rows) != 1 or len(rows[0]) != len(first):
            raise VerilogError(f"constraint table of {len(rows)} rows does not match its index")
        return float(rows[0][len(first) // 2])
    second = _floats(table["index_2"][0])
    if len(rows) != len(first) or any(len(r) != len(second) for r in rows):
        raise VerilogError(f"constraint table of {len(rows)} rows does not match its indices")
    return float(rows[len(first) // 2][len(second) // 2])


def latch_lines(name: str, latch) -> list[str]:
    """The latch's state IQ, and IQN: cleared while clear holds, else D while enable holds."""
    keys = {k: str(latch[k]).strip('"') for k in ("enable", "data_in", "clear", "preset")
            if latch[k] is not None}
    if "enable" not in keys or "data_in" not in keys:
        raise VerilogError(f"{name}: the latch group lacks enable or data_in")
    if [str(a).strip('"') for a in latch.args] != ["IQ", "IQN"]:
        raise VerilogError(f"{name}: the latch's states are {latch.args}, not IQ and IQN")
    lines = ["  reg IQ;", "  wire IQN = ~IQ;", "  always @*"]
    branch = "if"
    if "clear" in keys:
        lines.append(f"    if ({expression(keys['clear'])}) IQ = 1'b0;")
        branch = "else if"
    if "preset" in keys:
        lines.append(f"    {branch} ({expression(keys['preset'])}) IQ = 1'b1;")
        branch = "else if"
    lines.append(f"    {branch} ({expression(keys['enable'])}) IQ = {expression(keys['data_in'])};")
    return lines


def checks(name: str, ins) -> list[str]:
    """Timing checks from the input pins' constraint groups, each at its table's centre point.

    Setup pairs with hold, and recovery with removal, on the same edges; the width of a pulse
    starts at its constraint's edge.
    """
    found: dict = {}
    for pin in ins:
        p = _name(pin)
        for t in pin.get_groups("timing"):
            kind = str(t["timing_type"] or "").strip('"')
            related = str(t["related_pin"]).strip('"')
            for edge, word in (("rise", "posedge"), ("fall", "negedge")):
                tables = t.get_groups(f"{edge}_constraint")
                if not tables:
                    continue
                value = centre_value(tables[0])
                if kind == "min_pulse_width":
                    found[("width", p, word)] = value
                    continue
                m = re.fullmatch(r"(setup|hold|recovery|removal)_(rising|falling)", kind)
                if not m:
                    raise VerilogError(f"{name}: timing_type {kind} of {p} is not modelled")
                clock = "posedge" if m.group(2) == "rising" else "negedge"
                found[(m.group(1), p, word, related, clock)] = value
    lines = []
    for (kind, p, word, *rest), value in found.items():
        if kind == "width":
            lines.append(f"    $width({word} {p}, {value:.3f});")
        elif kind in ("setup", "recovery"):
            related, clock = rest
            other = "hold" if kind == "setup" else "removal"
            pair = found.get((other, p, word, related, clock))
            if pair is None:
                lines.append(f"    ${kind}({word} {p}, {clock} {related}, {value:.3f});")
            elif kind == "setup":
                lines.append(f"    $setuphold({clock} {related}, {word} {p}, {value:.3f}, {pair:.3f});")
            else:
                lines.append(f"    $recrem({word} {p}, {clock} {related}, {value:.3f}, {pair:.3f});")
        else:
            related, clock = rest
            first = "setup" if kind == "hold" else "recovery"
            if (first, p, word, related, clock) not in found:
                lines.append(f"    ${kind}({clock} {related}, {word} {p}, {value:.3f});")
    return lines


def module(cell) -> str:
    name = _name(cell)
    pins = cell.get_groups("pin")
    outs = [p for p in pins if str(p["direction"]) == "output"]
    ins = [p for p in pins if str(p["direction"]) == "input"]
    ports = [_name(p) for p in outs + ins]
    latches = cell.get_groups("latch")
    if len(latches) > 1:
        raise VerilogError(f"{name}: {len(latches)} latch groups")
    data = expression(str(latches[0]["data_in"]).strip('"')) if latches else None

    # declare ports, the stored state and the function
    lines = ["`timescale 1ns/1ps", "`celldefine", f"module {name} ({', '.join(ports)});"]
    lines += [f"  output {_name(p)};" for p in outs]
    lines += [f"  input {_name(p)};" for p in ins]
    if latches:
        lines += latch_lines(name, latches[0])
    for p in outs:
        if p["function"] is None:
            raise VerilogError(f"{name}: output {_name(p)} has no function")
        value = expression(str(p["function"]))
        if p["three_state"] is not None:
            value = f"{enable_expression(str(p['three_state']))} ? {value} : 1'bz"
        lines.append(f"  assign {_name(p)} = {value};")

    # write one specify path per related pin, and the timing checks
    paths = []
    for p in outs:
        paths += _paths(name, _name(p), p.get_groups("timing"), data)
    paths += checks(name, ins)
    if paths:
        lines += ["", "  specify"] + paths + ["  endspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_all(liberty: Path, out: Path) -> list[Path]:
    if not liberty.is_file():
        raise VerilogError(f"no {liberty}")
    try:
        lib = parse_liberty(liberty.read_text())
    except Exception as e:       # the parser raises lark's own errors
        raise VerilogError(f"{liberty}: unreadable Liberty ({type(e).__name__})") from None
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in lib.get_groups("cell"):
        path = out / f"{_name(cell)}.v"
        body = module(cell)
        head = (f"// {_name(cell)} behavioural model\n"
                f"// Generated by {GENERATOR} from {liberty.name}; do not edit.\n")
        if "specify" in body:
            head += (f"// specify delays: cell_rise and cell_fall at input slew {SLEW_NS} ns"
                     f" and load {LOAD_PF} pF.\n")
        if "$" in body:
            head += ("// Timing checks: each constraint table at its centre point, the middle slew of"
                     " each index.\n// A simulator without negative timing checks takes a negative"
                     " limit as 0.\n")
        if "1'bz" in body:
            head += ("// An enable path gives 01, 10, 0z, z1, 1z, z0: the enable tables for z1 and"
                     " z0,\n// and for 01 and 10 too; the disable tables for 0z and 1z.\n")
        path.write_text(head + body)
        written.append(path)
    return written


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog=GENERATOR)
    ap.add_argument("liberty", type=Path, help="the tt Liberty file")
    ap.add_argument("--out", type=Path, default=Path("build/verilog"))
    args = ap.parse_args(argv)
    try:
        for p in write_all(args.liberty, args.out):
            print(f"wrote {p}")
    except VerilogError as e:
        print(f"verilog: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
