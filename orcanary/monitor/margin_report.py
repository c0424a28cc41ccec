import csv
from pathlib import Path

from orcanary.monitor import margin

COLUMNS = ("section", "row", "corner", "edge", "tap", "sample", "figure", "value", "unit", "note")


def number(value, places=1):
    return "" if value is None else f"{value:.{places}f}"


# CSV
def records(result):
    """The report as one figure a line, so that a week's file can be read beside another's."""
    found = [{"section": "run", "figure": "period", "value": result["period_ps"], "unit": "ps"}]
    for each in result["readings"]:
        where = {"section": "reading", "row": each["row"], "corner": each["corner"], "edge": each["edge"]}
        note = "" if each["exact"] else ("past the ruler" if each["eaten_ps"] is None else "at least")
        found += [{**where, "figure": "late", "value": each["late"], "unit": "taps"},
                  {**where, "figure": "flagged", "value": each["flagged"], "unit": "taps"},
                  {**where, "figure": "eaten", "value": each["eaten_taps"], "unit": "taps"},
                  {**where, "figure": "eaten", "value": number(each["eaten_ps"]), "unit": "ps", "note": note}]
    for each in result["mismatch"]:
        where = {"section": "mismatch", "row": each["row"], "corner": each["corner"], "edge": each["edge"],
                 "tap": each["tap"]}
        chosen = each["nodes"].index(f"r{each['row']}_tap_{each['tap']}")
        found.append({**where, "figure": "seed", "value": each["seed"]})
        found.append({**where, "figure": "nominal_flip_period", "value": number(each["nominal_flip_ps"]),
                      "unit": "ps", "note": "the models without mismatch"})
        for index, sample in enumerate(each["samples"]):
            found += [{**where, "sample": index, "figure": "flip_period", "value": number(sample["flip_ps"]),
                       "unit": "ps"},
                      {**where, "sample": index, "figure": "arrival", "value": number(sample["arrivals"][chosen], 2),
                       "unit": "ps", "note": "after Q's edge"}]
        figures = each["figures"]
        for name in ("mean", "sigma", "spread", "least", "worst"):
            found.append({**where, "figure": f"flip_period_{name}", "value": number(figures[f"{name}_ps"], 2),
                          "unit": "ps"})
        found += [{**where, "figure": "worst_sample", "value": figures["worst_sample"]},
                  {**where, "figure": "worst_past_nominal", "value": number(figures["worst_ps"]
                                                                             - each["nominal_flip_ps"]),
                   "unit": "ps"},
                  {**where, "figure": "arrival_sigma", "value": number(each["arrival_sigmas"][chosen], 2),
                   "unit": "ps", "note": "after Q's edge"},
                  {**where, "figure": "rest_sigma", "value": number(each["rest_sigma_ps"], 2), "unit": "ps",
                   "note": "the flip period less the arrival"}]
    return found


def write_csv(path, result):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(margin.NOTE + "\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(records(result))
    return path


# TERMINAL
def table(result, top):
    rows = [("row", "edge", "corner", "late", "flagged", "eaten taps", "eaten ps")]
    order = sorted(result["readings"], key=lambda each: (each["row"], each["edge"], each["corner"] != margin.REFERENCE,
                                                          each["corner"]))
    for each in order:
        ps = number(each["eaten_ps"])
        if each["eaten_ps"] is None:
            ps = "past the ruler"
        elif not each["exact"]:
            ps = f">= {ps}"
        rows.append((str(each["row"]), each["edge"], each["corner"], str(each["late"]), str(each["flagged"]),
                     f"{each['eaten_taps']:+d}", ps))
    widths = [max(len(line[k]) for line in rows) for k in range(len(rows[0]))]
    lines = [f"{top} at {result['period_ps']} ps, each corner against {margin.REFERENCE}"]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in rows]
    for each in result["mismatch"]:
        figures = each["figures"]
        chosen = each["nodes"].index(f"r{each['row']}_tap_{each['tap']}")
        lines += [
            "",
            f"mismatch at {each['corner']}, row {each['row']}, tap {each['tap']}, {each['edge']} launched, "
            f"{len(each['samples'])} samples from seed {each['seed']}",
            f"  period at which tap {each['tap']}'s ERR flips: nominal {each['nominal_flip_ps']:.1f} ps, "
            f"mean {figures['mean_ps']:.1f} ps, sigma {figures['sigma_ps']:.1f} ps",
            f"  spread {figures['spread_ps']:.1f} ps ({figures['least_ps']:.1f} to {figures['worst_ps']:.1f}), "
            f"worst sample {figures['worst_sample']}, {figures['worst_ps'] - each['nominal_flip_ps']:+.1f} ps "
            "against nominal",
            f"  tap {each['tap']}'s arrival after Q's edge has a sigma of {each['arrival_sigmas'][chosen]:.1f} ps, "
            f"the rest of the flip period (Q's delay and the flop's setup) {each['rest_sigma_ps']:.1f} ps",
        ]
    return "\n".join(lines)


# PLOTS
def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(plt, figure, path):
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def plot_spread(path, result):
    """A histogram of each mismatch corner's flip periods, with the nominal one and the reading's period."""
    plt = pyplot()
    entries = result["mismatch"]
    figure, axes = plt.subplots(len(entries), 1, figsize=(7, 3.2 * len(entries)), squeeze=False)
    for axis, each in zip(axes[:, 0], entries):
        flips = [sample["flip_ps"] for sample in each["samples"]]
        low, high = min(flips + [each["nominal_flip_ps"]]), max(flips + [each["nominal_flip_ps"]])
        bins = max(1, min(30, int(high - low) // 2 + 1))
        axis.hist(flips, bins=bins, color="0.6", edgecolor="0.2")
        axis.axvline(each["nominal_flip_ps"], color="tab:blue", label=f"nominal {each['nominal_flip_ps']:.1f} ps")
        axis.axvline(each["figures"]["worst_ps"], color="tab:red", linestyle="--",
                     label=f"worst {each['figures']['worst_ps']:.1f} ps")
        axis.set_xlabel(f"period at which tap {each['tap']}'s ERR flips (ps)")
        axis.set_ylabel("samples")
        axis.set_title(f"row {each['row']} at {each['corner']}, {each['edge']} launched, {len(flips)} samples, "
                       f"sigma {each['figures']['sigma_ps']:.1f} ps")
        axis.legend(fontsize="small")
    return save(plt, figure, path)


def plot_flagged(path, result, taps):
    """Flagged taps per row, launched edge and corner, with the late taps as marks."""
    plt = pyplot()
    readings = result["readings"]
    groups = sorted({(each["row"], each["edge"]) for each in readings})
    corners = sorted({each["corner"] for each in readings}, key=lambda name: (name != margin.REFERENCE, name))
    width = 0.8 / len(corners)
    figure, axis = plt.subplots(figsize=(max(6, 1.1 * len(groups)), 3.5))
    for k, corner in enumerate(corners):
        by_group = {(each["row"], each["edge"]): each for each in readings if each["corner"] == corner}
        places = [index - 0.4 + width * (k + 0.5) for index in range(len(groups))]
        axis.bar(places, [by_group[group]["flagged"] for group in groups], width, label=f"{corner} flagged")
        axis.plot(places, [by_group[group]["late"] for group in groups], "k_", markersize=12)
    axis.plot([], [], "k_", markersize=12, label="late")
    axis.set_xticks(range(len(groups)), [f"row {row}\n{edge}" for row, edge in groups])
    axis.set_ylim(0, taps + 0.5)
    axis.set_ylabel("taps")
    axis.set_title(f"flagged taps at {result['period_ps']} ps")
    axis.legend(fontsize="small", ncols=len(corners) + 1)
    return save(plt, figure, path)
