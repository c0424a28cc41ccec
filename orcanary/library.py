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


def corners(root, config=LIMITS):
    """The corners of a sign-off configuration by name, its own and those of every file that it includes."""
    found, reading = {}, []

    def read(name):
        path = Path(root, name)
        if path in reading:
            raise ValueError(f"{path} includes itself")
        reading.append(path)
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise FileNotFoundError(f"no configuration at {path}") from None
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
        included = data.get("include", [])
        for each in [included] if isinstance(included, str) else included:
            read(each)
        # a corner named again adds keys, as signoff reads it
        for corner in data.get("corner", []):
            known = found.setdefault(corner["name"], {})
            for key, value in corner.items():
                if known.get(key, value) != value:
                    raise ValueError(f"{path}: corner {corner['name']} gives {key} as {value!r}, "
                                     f"an included file as {known[key]!r}")
                known[key] = value
        reading.pop()

    read(config)
    if not found:
        raise ValueError(f"{Path(root, config)}: no [[corner]]")
    return found


def corner(root, name, config=LIMITS):
    found = corners(root, config)
    if name not in found:
        raise KeyError(f"corner {name} is not in {config} ({', '.join(found)})")
    return found[name]


def cells(root):
    """The library's cell list, as the locked limits give it."""
    path = Path(root, LIMITS)
    names = tomllib.loads(path.read_text()).get("library", {}).get("cells")
    if not names:
        raise ValueError(f"{path}: no [library] cells")
    return list(names)
