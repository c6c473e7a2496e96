# ---------------------------------------------------------------------------
# reading.py  Liberty reading through liberty-parser
# ---------------------------------------------------------------------------

from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString, Group


class LibertyError(ValueError):
    pass


# template variables that entry takes as the slew and the load
TRANSITIONS = ("input_net_transition", "input_transition_time")
LOADS       = ("total_output_net_capacitance",)


# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------

def _text(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def _node(group):
    """A liberty-parser group as {"type", "args", "attrs", "complex", "groups"}, every value as text."""
    attrs, complex_attrs = {}, {}
    for attribute in group.attributes:
        value = attribute.value
        attrs[attribute.name] = [_text(v) for v in value] if isinstance(value, list) else _text(value)
        if isinstance(value, list):
            complex_attrs.setdefault(attribute.name, []).append(attrs[attribute.name])
    return {"type": group.group_name, "args": [_text(a) for a in group.args], "attrs": attrs,
            "complex": complex_attrs, "groups": [_node(g) for g in group.groups]}


def parse(text, where="Liberty"):
    try:
        library = parse_liberty(text)
    except (LibertyParserError, ValueError, IndexError, AssertionError) as error:
        first = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise LibertyError(f"{where}: unreadable Liberty: {first}") from None
    if not isinstance(library, Group) or library.group_name != "library":
        raise LibertyError(f"{where}: no library group")
    return _node(library)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no Liberty file")
    return parse(path.read_text(), str(path))


def children(node, kind):
    return [g for g in node["groups"] if g["type"] == kind]


def voltages(library):
    """The library's voltage_map as {name: volts}."""
    found = {}
    for entry in library["complex"].get("voltage_map", []):
        if len(entry) != 2 or entry[0] in found:
            raise LibertyError(f"voltage_map ({', '.join(entry)}) is not one new name and a voltage")
        try:
            found[entry[0]] = float(entry[1])
        except ValueError:
            raise LibertyError(f"voltage_map of {entry[0]} holds no number") from None
    return found


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def values(text_rows):
    """A table's values attribute as rows of floats."""
    if isinstance(text_rows, str):
        text_rows = [text_rows]
    result = []
    for text in text_rows:
        try:
            result.append([float(v) for v in text.replace(" ", "").split(",") if v != ""])
        except ValueError:
            raise LibertyError(f"table row {text!r} holds no numbers") from None
    widths = {len(r) for r in result}
    if not result or len(widths) != 1:
        raise LibertyError("table rows are empty or of unequal length")
    return result


def index(node, name):
    text = node["attrs"].get(name)
    if text is None:
        raise LibertyError(f"template has no {name}")
    return values(text)[0]


def scalar(table_node):
    """The value of a table on the predefined scalar template."""
    if table_node["args"] != ["scalar"]:
        raise LibertyError(f"table {table_node['type']} is not scalar")
    rows = values(table_node["attrs"].get("values", []))
    if len(rows) != 1 or len(rows[0]) != 1:
        raise LibertyError(f"scalar table {table_node['type']} holds more than one value")
    return rows[0][0]


def template_of(library, table_node):
    """The template that a table names, of the kind that its table type takes."""
    name = table_node["args"][0] if table_node["args"] else None
    kind = "power_lut_template" if table_node["type"].endswith("power") else "lu_table_template"
    found = [g for g in library["groups"] if g["type"] == kind and g["args"] == [name]]
    if len(found) != 1:
        raise LibertyError(f"table template {name} is not defined once")
    return found[0]


def axes(library, table_node):
    """Variables and indices of a two-dimensional table; an index inside the table overrides its template's."""
    shape = template_of(library, table_node)
    name = shape["args"][0]
    found = []
    for number in (1, 2):
        key = f"index_{number}"
        owner = table_node if key in table_node["attrs"] else shape
        if key not in owner["attrs"]:
            raise LibertyError(f"table {table_node['type']} on {name} has no {key}")
        found.append((shape["attrs"].get(f"variable_{number}"), index(owner, key)))
    rows = values(table_node["attrs"].get("values", []))
    if len(rows) != len(found[0][1]) or len(rows[0]) != len(found[1][1]):
        raise LibertyError(f"table {table_node['type']} is {len(rows)} by {len(rows[0])}, "
                           f"its index {len(found[0][1])} by {len(found[1][1])}")
    return found, rows


def _position(grid, value):
    return next((k for k, v in enumerate(grid) if abs(v - value) <= 1e-9 * max(1.0, abs(v))), None)


def entry(library, table_node, slew, load):
    """The value at an index point of a table, which must be on the table's own grid."""
    (first, second), rows = axes(library, table_node)
    for variable, allowed in ((first[0], TRANSITIONS), (second[0], LOADS)):
        if variable is not None and variable not in allowed:
            raise LibertyError(f"table {table_node['type']} varies with {variable}, not a slew and a load")
    i, j = _position(first[1], slew), _position(second[1], load)
    if i is None or j is None:
        raise LibertyError(f"({slew}, {load}) is not a grid point of {table_node['type']} "
                           f"on {table_node['args'][0]}")
    return rows[i][j]


def interpolated(library, table_node, first, second):
    """The value at a point inside a table's grid, bilinear between its four nearest entries, and whether it was a grid point."""
    ((_, index_1), (_, index_2)), rows = axes(library, table_node)
    spans = []
    for grid, value in ((index_1, first), (index_2, second)):
        if any(b <= a for a, b in zip(grid, grid[1:])):
            raise LibertyError(f"table {table_node['type']} has an index that does not rise")
        exact = _position(grid, value)
        if exact is not None:
            spans.append((exact, exact, 0.0))
            continue

        # a point past the grid fails, since a table says nothing of the cell beyond it
        if not grid[0] < value < grid[-1]:
            raise LibertyError(f"{value} is outside the index {grid[0]} .. {grid[-1]} of {table_node['type']}")
        upper = next(k for k, v in enumerate(grid) if v > value)
        spans.append((upper - 1, upper, (value - grid[upper - 1]) / (grid[upper] - grid[upper - 1])))

    (i0, i1, u), (j0, j1, w) = spans
    low = rows[i0][j0] * (1 - w) + rows[i0][j1] * w
    high = rows[i1][j0] * (1 - w) + rows[i1][j1] * w
    return low * (1 - u) + high * u, i0 == i1 and j0 == j1
