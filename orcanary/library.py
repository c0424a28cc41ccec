import tomllib
from pathlib import Path

LIMITS = "signoff/orcanary.limits.toml"

# Output functions in Liberty syntax, by cell and pin.
FUNCTIONS = {
    "inv_1": {"Y": "!A"},
    "dlyinv_2": {"Y": "!A"},
    "xor2_1": {"X": "(A^B)"},
}
PHYSICAL_ONLY = {"tap_1", "fill_1"}


def corners(root):
    path = Path(root, LIMITS)
    data = tomllib.loads(path.read_text())
    found = {corner["name"]: corner for corner in data.get("corner", [])}
    if not found:
        raise ValueError(f"{path}: no [[corner]]")
    return found


def corner(root, name):
    found = corners(root)
    if name not in found:
        raise KeyError(f"corner {name} is not in {LIMITS} ({', '.join(found)})")
    return found[name]
