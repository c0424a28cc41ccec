from pathlib import Path

import pytest

from orcanary import layout

ROOT = Path(__file__).resolve().parent.parent


class Missed(AssertionError):
    """A listed miss's own comparison failing; its xfail names this, so that a test that cannot run still fails."""


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    """Every cell drawn afresh into a session folder, by name."""
    folder = tmp_path_factory.mktemp("gds")
    return {name: cell.write(folder / f"{name}.gds") for name, cell in layout.draw_all(ROOT).items()}
