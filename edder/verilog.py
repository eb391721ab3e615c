"""Verilog models of the cells: the function from the topology row, the specify delays from the typical
Liberty file."""

from pathlib import Path

from . import libfile

GENERATOR = "python3 -m edder verilog"


def verilog_expression(function: str) -> str:
    """A Liberty function (! & | ^ and parentheses) in Verilog."""
    allowed = set("ABCDEFGHIJKLMNOPQRSTUVWXYZabcdefghijklmnopqrstuvwxyz0123456789_!&|^() ")
    if not set(function) <= allowed:
        raise ValueError(f"function '{function}' holds a character that is not written")
    return function.replace("!", "~")


def _table_middle(timing, name: str) -> float:
    values = timing.get_group(name).get_array("values")
    return float(values[len(values) // 2][len(values[0]) // 2])


def model(cell, typical) -> str:
    """The module of cell; typical is the cell's group in the typical Liberty."""
    ports = cell.inputs + cell.outputs
    lines = [f"// {cell.name}: written by {GENERATOR} from its topology row and the typical Liberty file; "
             f"do not edit",
             "`timescale 1ns/1ps",
             "`celldefine",
             f"module {cell.name} ({', '.join(ports)});",
             f"  input {', '.join(cell.inputs)};",
             f"  output {', '.join(cell.outputs)};",
             ""]
    for out in cell.outputs:
        lines.append(f"  assign {out} = {verilog_expression(cell.function[out])};")
    lines += ["", "  // the delays of each timing arc at the middle of its Liberty tables (typical corner)",
              "  specify"]
    for out in cell.outputs:
        pin = typical.get_group("pin", out)
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            when = str(timing["when"]).strip('"') if timing["when"] is not None else ""
            polarity = {"positive_unate": "+", "negative_unate": "-"}[str(timing["timing_sense"])]
            rise, fall = _table_middle(timing, "cell_rise"), _table_middle(timing, "cell_fall")
            condition = f"if ({verilog_expression(when)}) " if when else ""
            lines.append(f"    {condition}({related} {polarity}=> {out}) = ({rise:.4f}, {fall:.4f});")
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_all(cells: dict, lib_path: Path, out: Path) -> list[Path]:
    """Every model is made before the first file is written, so a bad Liberty leaves out untouched."""
    typical = libfile.read(lib_path)
    models = {}
    for name, cell in cells.items():
        groups = typical.get_groups("cell", name)
        if len(groups) != 1:
            raise ValueError(f"{len(groups)} cells named {name}, not one")
        models[out / f"{name}.v"] = model(cell, groups[0])
    out.mkdir(parents=True, exist_ok=True)
    for path, text in models.items():
        path.write_text(text)
    return list(models)
