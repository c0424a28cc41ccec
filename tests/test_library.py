from pathlib import Path

import pytest

from orcanary import library
from orcanary.monitor import budget

ROOT = Path(__file__).resolve().parents[1]


def write(folder, name, text):
    (folder / name).write_text(text)
    return name


def test_the_monitors_corners_are_its_limits_and_its_own():
    found = library.corners(ROOT, budget.CONFIG)
    assert list(found) == ["tt", "ss", "ff", "ss_cold"]
    assert found["ss_cold"] == {"name": "ss_cold", "process": "ss", "vdd": 1.6, "temp": -40}
    assert found["ss"]["temp"] == 100


def test_included_corners_come_first_and_a_corner_named_again_adds_keys(tmp_path):
    write(tmp_path, "limits.toml", '[[corner]]\nname = "tt"\nprocess = "tt"\n')
    config = write(tmp_path, "own.toml", 'include = "limits.toml"\n[[corner]]\nname = "tt"\nlib = ["a.lib"]\n'
                                         '[[corner]]\nname = "cold"\nprocess = "ss"\n')
    assert library.corners(tmp_path, config) == {"tt": {"name": "tt", "process": "tt", "lib": ["a.lib"]},
                                                 "cold": {"name": "cold", "process": "ss"}}


def test_a_file_included_along_two_paths_is_read_twice_and_agrees(tmp_path):
    write(tmp_path, "corners.toml", '[[corner]]\nname = "tt"\nprocess = "tt"\n')
    write(tmp_path, "a.toml", 'include = "corners.toml"\n')
    write(tmp_path, "b.toml", 'include = "corners.toml"\n')
    config = write(tmp_path, "own.toml", 'include = ["a.toml", "b.toml"]\n')
    assert library.corners(tmp_path, config) == {"tt": {"name": "tt", "process": "tt"}}


@pytest.mark.parametrize("own, included", [("ss", "tt"), ("tt", "ss")])
def test_a_corner_named_again_with_another_value_fails(tmp_path, own, included):
    write(tmp_path, "limits.toml", f'[[corner]]\nname = "tt"\nprocess = "{included}"\n')
    config = write(tmp_path, "own.toml", f'include = "limits.toml"\n[[corner]]\nname = "tt"\nprocess = "{own}"\n')
    with pytest.raises(ValueError, match=f"gives process as '{own}', an included file as '{included}'"):
        library.corners(tmp_path, config)


@pytest.mark.parametrize("text, error, message", [
    ('include = "nokit.toml"\n', FileNotFoundError, "nokit.toml"),
    ('[[corner]\nname = "tt"\n', ValueError, "own.toml"),
    ('include = "own.toml"\n', ValueError, "includes itself"),
    ('kind = "analog"\n', ValueError, "no \\[\\[corner\\]\\]"),
], ids=["missing include", "garbled", "includes itself", "no corner"])
def test_a_bad_configuration_fails(tmp_path, text, error, message):
    config = write(tmp_path, "own.toml", text)
    with pytest.raises(error, match=message):
        library.corners(tmp_path, config)


def test_an_unknown_corner_names_the_configuration():
    with pytest.raises(KeyError, match="corner nokit is not in signoff/monitor.toml"):
        library.corner(ROOT, "nokit", budget.CONFIG)
