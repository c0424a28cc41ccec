from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from conftest import ROOT
from orcanary import library
from orcanary.monitor import budget, hand, margin, reading, row

NETLIST = ROOT / "build/extracted/monitor_8x4.spice"
TAP = 7
SAMPLES = 16  # a sigma from 16 samples is good to about 18 %
SESSIONS = 2
SEED = 4321
PERIOD_PS = 2000  # a second launch soon after the first, for samples whose Q starts the other way
UNTIL_PS = 4800  # tap 7 comes about 4.1 ns after its launching edge at tt

# The mismatch study's sigma over mean of dlyinv_2's tap delay at 1x and tt, in the clean-clone CI run of
# commit ac85d12 (doc/mismatch.rst, Area law).
STUDY_RELATIVE = 0.884 / 100


@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    """Row 0 of the extracted macro at tt on the kit's mismatch section: every line node's arrival after Q's
    rising edge, up to tap 7, in each sample."""
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make monitor"
    described = row.load(ROOT / "flow/design/row.toml")
    corner = library.corner(ROOT, "tt", budget.CONFIG)
    folder = tmp_path_factory.mktemp("margin_hand")
    header = margin.mismatch_header(corner, folder / "header")
    first = reading.split(NETLIST.read_text(), described.taps, "monitor_8x4")[0]

    def session(part):
        seeds = [SEED + index for index in part]
        deck = margin.arrivals_deck(first, header, corner["vdd"], described.offset, TAP, "rise", PERIOD_PS, UNTIL_PS,
                                    seeds, "row 0 at tt_mm, arrivals only")
        text = margin.run(deck, folder / f"samples_{part[0]}", "session")
        return margin.read_arrivals(text, first, described.offset, TAP, "rise", len(seeds), corner["vdd"])

    with ThreadPoolExecutor(max_workers=SESSIONS) as pool:
        found = [each for part in pool.map(session, margin.chunks(SAMPLES, SESSIONS)) for each in part]
    return np.asarray(found)


def figures(samples):
    measured = float(samples[:, -1].std(ddof=1))
    expected = hand.arrival_sigma(hand.stage_delays(list(samples.mean(axis=0))), STUDY_RELATIVE)
    return measured, expected


def test_tap_7s_spread_against_the_studys_stage_sigmas(samples):
    measured, expected = figures(samples)
    assert hand.sigma_agrees(measured, expected), f"measured {measured:.2f} ps, root sum of squares {expected:.2f} ps"


@pytest.mark.parametrize("factor", [2, 0.5])
def test_a_factor_of_two_is_caught(samples, factor):
    measured, expected = figures(samples)
    assert not hand.sigma_agrees(factor * measured, expected)


@pytest.mark.parametrize("arrivals, message", [([], "must start after"), ([-1.0, 200.0], "must start after"),
                                               ([100.0, 90.0], "rise along the line")])
def test_bad_arrivals_fail(arrivals, message):
    with pytest.raises(ValueError, match=message):
        hand.stage_delays(arrivals)


def test_a_percentage_in_place_of_a_fraction_fails():
    with pytest.raises(ValueError, match="relative sigma of 88.4"):
        hand.arrival_sigma([200.0], 88.4)
