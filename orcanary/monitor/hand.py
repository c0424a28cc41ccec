import math

from orcanary import liberty_reader

RAMP_SHARE = 0.6  # the 20 % to 80 % part of the clock's straight ramp


def arc(library, cell, pin, related):
    timing = [group for group in library.find("cell", cell).find("pin", pin).each("timing")
              if group.get("related_pin") == related and group.get("timing_type", "combinational") in
              ("combinational", "rising_edge")]
    if len(timing) != 1:
        raise ValueError(f"{cell}: {len(timing)} arcs from {related} to {pin}, where one was expected")
    return timing[0]


def table(library, timing, kind):
    group = next((each for each in timing.groups if each.kind == kind), None)
    if group is None:
        raise ValueError(f"an arc lacks its {kind} table")
    return liberty_reader.Table(group, library)


def capacitance(library, cell, pin):
    return float(library.find("cell", cell).find("pin", pin)["capacitance"])


def arrivals(row, liberty_path, wires, edge, clock_ramp_ps):
    """Every node's arrival after the launching edge, in ps, summed stage by stage from the Liberty tables at the
    loads and slews of the row, its lumped wires included: the launch flop's clock to Q, then each dlyinv_2 with its
    input's slew."""
    library = liberty_reader.read(liberty_path)
    stage_in = capacitance(library, row.stage, "A")
    tapped_load = wires["tap"] * 1e12 + capacitance(library, row.errff, "D")
    loads = [capacitance(library, row.feedback, "A") + stage_in + wires["launched"] * 1e12]  # on Q, in pF
    loads += [stage_in + wires["untapped"] * 1e12] * row.offset
    loads += [tapped_load + wires["link"] * 1e12 + stage_in] * (row.taps - 1) + [tapped_load]

    launch = arc(library, row.launch, "Q", "CLK")
    inverter = arc(library, row.stage, "Y", "A")
    sense = edge
    delay_kind = "cell_rise" if sense == "rise" else "cell_fall"
    slew_kind = "rise_transition" if sense == "rise" else "fall_transition"
    slew = RAMP_SHARE * clock_ramp_ps / 1000
    time = table(library, launch, delay_kind).lookup(slew, loads[0])
    slew = table(library, launch, slew_kind).lookup(slew, loads[0])
    found = []
    for load in loads[1:]:
        sense = "fall" if sense == "rise" else "rise"
        delay_kind = "cell_rise" if sense == "rise" else "cell_fall"
        slew_kind = "rise_transition" if sense == "rise" else "fall_transition"
        time += table(library, inverter, delay_kind).lookup(slew, load)
        slew = table(library, inverter, slew_kind).lookup(slew, load)
        found.append(time * 1000)
    return {"untapped": found[:row.offset], "taps": found[row.offset:]}


# AGREEMENT
# The tables are taken with straight ramps, and a ruler stage driven by another ruler stage rises about 11 % later
# than they say, so a sum along the line runs 4 to 7 % early at tt.
ARRIVAL_SHARE = 0.10
SPLIT_SHARE = 0.3


def agrees(simulated, summed):
    """A tap's arrival per launched edge, {edge: ps}, against the Liberty sum: each within ARRIVAL_SHARE, and the
    later edge the same one, by a gap within SPLIT_SHARE of the sum's."""
    near = all(abs(simulated[edge] / summed[edge] - 1) <= ARRIVAL_SHARE for edge in ("rise", "fall"))
    gap, expected = simulated["fall"] - simulated["rise"], summed["fall"] - summed["rise"]
    return near and gap * expected > 0 and abs(gap / expected - 1) <= SPLIT_SHARE


# MISMATCH OF AN ARRIVAL
# The mismatch study's tap delay is the mean of two stages' delays, so one stage's relative sigma is sqrt(2) times
# the study's figure when the two stages are independent.
STAGES_PER_STUDY_DELAY = 2
SIGMA_SHARE = 0.4


def stage_delays(arrivals):
    """Each stage's delay from the line's arrivals after Q's edge, in order."""
    if not arrivals or arrivals[0] <= 0 or any(later <= earlier for earlier, later in zip(arrivals, arrivals[1:])):
        raise ValueError("the line's arrivals must start after Q's edge and rise along the line")
    return [arrivals[0]] + [later - earlier for earlier, later in zip(arrivals, arrivals[1:])]


def arrival_sigma(delays, study_relative):
    """The sigma of an arrival as the root sum of squares of its stages' sigmas, each stage the study's relative
    sigma, taken back to one stage, times its own delay."""
    if not 0 < study_relative < 1:
        raise ValueError(f"a relative sigma of {study_relative}, where the study reports a fraction of the mean")
    per_stage = study_relative * math.sqrt(STAGES_PER_STUDY_DELAY)
    return per_stage * math.sqrt(sum(delay * delay for delay in delays))


def sigma_agrees(measured, expected):
    return abs(measured / expected - 1) <= SIGMA_SHARE
