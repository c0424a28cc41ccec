import tomllib
from pathlib import Path

LIMITS = "signoff/orcanary.limits.toml"

# Output functions in Liberty syntax, by cell and pin.
FUNCTIONS = {
    "inv_1": {"Y": "!A"},
    "dlyinv_2": {"Y": "!A"},
    "xor2_1": {"X": "(A^B)"},
}

# Storage of sequential cells as Liberty ff and latch groups, with output functions of the stored states.
# In a static vector errff_1's delayed shadow clock equals CLK, so its shadow latch is open while CLK is low.
SEQUENTIAL = {
    "dff_1": {
        "storage": [("ff", "IQ", "IQN", {"clocked_on": "CLK", "next_state": "D"})],
        "functions": {"Q": "IQ"},
    },
    "errff_1": {
        "storage": [
            ("ff", "IQ", "IQN", {"clocked_on": "CLK", "next_state": "D"}),
            ("latch", "IS", "ISN", {"enable": "!CLK", "data_in": "D"}),
        ],
        "functions": {"ERR": "(IQ^IS)", "Q": "IQ"},
        # D moves ERR while CLK is low, so D's own energy is taken with CLK high
        "pin_power_when": {"D": "CLK"},
    },
}
PHYSICAL_ONLY = {"tap_1", "fill_1"}


def corners(root, limits=LIMITS):
    path = Path(root, limits)
    data = tomllib.loads(path.read_text())
    found = {corner["name"]: corner for corner in data.get("corner", [])}
    if not found:
        raise ValueError(f"{path}: no [[corner]]")
    return found


def corner(root, name, limits=LIMITS):
    found = corners(root, limits)
    if name not in found:
        raise KeyError(f"corner {name} is not in {limits} ({', '.join(found)})")
    return found[name]


def cells(root):
    """The library's cell list, as the locked limits give it."""
    path = Path(root, LIMITS)
    names = tomllib.loads(path.read_text()).get("library", {}).get("cells")
    if not names:
        raise ValueError(f"{path}: no [library] cells")
    return list(names)
