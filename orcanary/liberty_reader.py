import bisect
import re
from pathlib import Path

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


class Group:
    """One Liberty group: its kind, its arguments, its simple and complex attributes and its subgroups."""

    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.groups = []

    def __getitem__(self, name):
        return self.attributes[name]

    def get(self, name, default=None):
        return self.attributes.get(name, default)

    def each(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name):
        for group in self.groups:
            if group.kind == kind and group.arguments and group.arguments[0] == name:
                return group
        raise KeyError(f"no {kind} {name} in {self.kind} {' '.join(self.arguments)}")


def tokens(text):
    position = 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            break
        position = match.end()
        token = match.group()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        yield token[1:-1] if token.startswith('"') else token
    if position != len(text):
        line = text.count("\n", 0, position) + 1
        raise ValueError(f"unreadable Liberty at line {line}")


def parse(text, source="Liberty"):
    """The top group of a Liberty text."""
    stream = list(tokens(text))
    position = 0

    def expect(token):
        nonlocal position
        if position >= len(stream) or stream[position] != token:
            found = stream[position] if position < len(stream) else "the end"
            raise ValueError(f"{source}: expected {token!r}, found {found!r}")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        found = []
        while position < len(stream) and stream[position] != ")":
            if stream[position] != ",":
                found.append(stream[position])
            position += 1
        expect(")")
        return found

    def body(group):
        nonlocal position
        while True:
            if position >= len(stream):
                raise ValueError(f"{source}: {group.kind} {' '.join(group.arguments)} is not closed")
            name = stream[position]
            if name == "}":
                position += 1
                return group
            position += 1
            if position < len(stream) and stream[position] == ":":
                position += 1
                value = []
                while position < len(stream) and stream[position] not in (";", "}"):
                    value.append(stream[position])
                    position += 1
                if position < len(stream) and stream[position] == ";":
                    position += 1
                group.attributes[name] = " ".join(value)
            else:
                values = arguments()
                if position < len(stream) and stream[position] == "{":
                    position += 1
                    group.groups.append(body(Group(name, values)))
                else:
                    if position < len(stream) and stream[position] == ";":
                        position += 1
                    group.attributes[name] = values

    if not stream:
        raise ValueError(f"{source}: empty")
    kind = stream[position]
    position += 1
    top = Group(kind, arguments())
    expect("{")
    body(top)
    if position != len(stream):
        raise ValueError(f"{source}: text after the library group")
    return top


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no Liberty file at {path}")
    return parse(path.read_text(), str(path))


def numbers(text):
    try:
        return [float(value) for value in re.split(r"[,\s]+", text.strip()) if value]
    except ValueError:
        raise ValueError(f"not a list of numbers: {text!r}") from None


class Table:
    """A two-index lookup table, with its indexes taken from the table or its template."""

    def __init__(self, group, library):
        template = None
        if group.arguments and group.arguments[0] != "scalar":
            template = library.find(group_kind(group), group.arguments[0]) if library else None
        self.slews = self.index(group, template, "index_1")
        self.loads = self.index(group, template, "index_2")
        rows = [numbers(row) for row in group["values"]]
        if len(rows) != len(self.slews) or any(len(row) != len(self.loads) for row in rows):
            raise ValueError(f"{group.kind}: {len(rows)} rows do not fit indexes of "
                             f"{len(self.slews)} by {len(self.loads)}")
        self.values = rows

    @staticmethod
    def index(group, template, name):
        for source in (group, template):
            if source is not None and name in source.attributes:
                return numbers(source[name][0])
        raise ValueError(f"{group.kind}: no {name}")

    def lookup(self, slew, load):
        """Bilinear interpolation inside the table; a point outside its indexes is refused."""
        for value, axis, name in ((slew, self.slews, "slew"), (load, self.loads, "load")):
            if not axis[0] <= value <= axis[-1]:
                raise ValueError(f"{name} {value} lies outside the table's {axis[0]} to {axis[-1]}")
        i = min(bisect.bisect_right(self.slews, slew), len(self.slews) - 1) - 1
        j = min(bisect.bisect_right(self.loads, load), len(self.loads) - 1) - 1
        i, j = max(i, 0), max(j, 0)
        x = 0.0 if len(self.slews) == 1 else (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i])
        y = 0.0 if len(self.loads) == 1 else (load - self.loads[j]) / (self.loads[j + 1] - self.loads[j])
        v = self.values
        i1, j1 = min(i + 1, len(self.slews) - 1), min(j + 1, len(self.loads) - 1)
        return (v[i][j] * (1 - x) * (1 - y) + v[i1][j] * x * (1 - y)
                + v[i][j1] * (1 - x) * y + v[i1][j1] * x * y)


def group_kind(group):
    return "power_lut_template" if group.kind.endswith("_power") else "lu_table_template"
