import argparse
import collections
import concurrent.futures
import math
import os
import sys
import tomllib

from analysis import osc_core, spice
from benches import osc_post, supply_post, tune_post, wave

RUNS = osc_core.ROOT / "build" / "studies" / "crossings"
BENCHES = osc_core.ROOT / "benches"
LIMITS = osc_core.ROOT / "signoff" / "osc.limits.toml"
CURRENTS = osc_core.CURRENTS
NOMINAL_IO = osc_core.NOMINAL_IO
TUNE_CURRENTS = (2.0, 6.32, 20.0, 63.2, 200.0)   # nA, the steps of benches/tune.sp
LOW_SUPPLY = 3.0

# row: figure it judges
ROWS = {
    "freq_20n": "osc.f_khz",
    "tune_slope": "tune.slope",
    "settle": "osc.settle_pct",
    "thd_20n": "osc.thd_pct",
    "idd_20n": "osc.idd_ua",
    "supply_pushing": "supply.df_pct",
}

Point = collections.namedtuple("Point", "process temperature cap supply")   # cap None is nominal MiM


# POINTS
def points():
    grid = [Point(process, temperature, None, osc_core.VDD)
            for process in osc_core.PROCESSES for temperature in (-40.0, 27.0, 85.0)]
    crossed = [Point(process, temperature, cap, osc_core.VDD)
               for process, temperature in (("tt", 27.0), ("ss", -40.0), ("ff", 85.0), ("sf", -40.0), ("fs", 85.0))
               for cap in ("low", "high")]
    low = [Point("ss", -40.0, "low", LOW_SUPPLY), Point("ff", 85.0, "high", LOW_SUPPLY)]
    return grid + crossed + low


def spec_corner(point):
    for name, (process, temperature, cap) in osc_core.CORNERS.items():
        if point == Point(process, temperature, cap, osc_core.VDD):
            return name
    return ""


def tag(point):
    temperature = f"{point.temperature:g}".replace("-", "m")
    return f"{point.process}_{temperature}_{point.cap or 'nom'}_{point.supply:.1f}".replace(".", "v")


# RUNS
def run(point, bench, text, io=None):
    title = f"* crossings {bench} {tag(point)}" + (f" {io:g}" if io is not None else "")
    lines = osc_core.corner_header(point.process, point.temperature, point.cap, point.supply, io)
    folder = RUNS / tag(point) / (f"osc_{io * 1e9:g}n" if io is not None else bench)
    # No wall-clock limit is set, because the cycle count already bounds a run
    # and a loaded machine must not change the outcome of the study.
    return spice.run_deck(folder, osc_core.deck(BENCHES / f"{bench}.sp", title, lines, text), timeout=None)


def run_osc(point, text, io):
    folder = run(point, "osc", text, io)
    return osc_core.named_figures(osc_post.figures(wave.read_record(folder / "osc.txt")))


def run_tune(point, text):
    folder = run(point, "tune", text)
    records = [wave.read_record(folder / name) for name in tune_post.RECORDS]
    currents = [float(record["io"][-1]) * 1e9 for record in records]
    if not all(math.isclose(current, step, rel_tol=1e-3) for current, step in zip(currents, TUNE_CURRENTS)):
        raise ValueError(f"tune bench stepped {currents} nA, not {list(TUNE_CURRENTS)}")
    return series(tune_post.figures(records), {"f_khz": 5, "slope": 4})


def run_supply(point, text):
    folder = run(point, "supply", text)
    records = [wave.read_record(folder / name, supply_post.COLUMNS) for name in supply_post.RECORDS]
    figures = series(supply_post.figures(records), {"f_khz": 3, "df_pct": 2})
    figures["vdd"] = [float(record["vdd"][-1]) for record in records]
    return figures


def workers():
    value = os.environ.get("EIS_WORKERS", "4")
    if not value.isdigit() or int(value) < 1:
        raise ValueError(f"EIS_WORKERS={value!r} is not a positive integer")
    return int(value)


def run_study(text, study_points):
    """Every bench at every point. Returns {point: {bench: figures}} and the
    failed runs, which leave no figures behind."""
    jobs = {}
    for point in study_points:
        jobs[point, "tune"] = (run_tune, point, text)
    for point in study_points:
        jobs[point, "supply"] = (run_supply, point, text)
        for io in CURRENTS:
            jobs[point, io] = (run_osc, point, text, io)

    results, failures = collections.defaultdict(dict), []
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        futures = {pool.submit(*job): key for key, job in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            point, bench = futures[future]
            try:
                results[point][bench] = future.result()
            except Exception as error:   # listed, then the study stops
                failures.append((point, bench, error))
    return results, failures


# FIGURES
def finite(value, name="value"):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"figure {name} is missing or not a finite number: {value!r}")
    return float(value)


def number(figures, name):
    if not isinstance(figures, dict):
        raise ValueError(f"no figures to read {name} from")
    return finite(figures.get(name), name)


def series(lines, counts):
    """Post-script lines as {name: [values]}, each name exactly as often as counts says."""
    figures = {name: [] for name in counts}
    for name, value in lines:
        if name not in figures:
            raise ValueError(f"unexpected figure {name}")
        figures[name].append(finite(value, name))
    for name, count in counts.items():
        if len(figures[name]) != count:
            raise ValueError(f"{len(figures[name])} {name} figures, {count} expected")
    return figures


def farthest(values, centre):
    """The value farthest from centre. On a tie the higher one is taken, so the
    order of arrival never matters."""
    values = [finite(value) for value in values]
    if not values:
        raise ValueError("no values")
    return max(values, key=lambda value: (abs(value - centre), value))


def largest(values):
    values = [finite(value) for value in values]
    if not values:
        raise ValueError("no values")
    return max(values)


# LIMITS
def read_limits(path=LIMITS):
    specs = {spec["name"]: spec for spec in tomllib.loads(path.read_text()).get("spec", [])}
    limits = {}
    for row, figure in ROWS.items():
        if row not in specs:
            raise ValueError(f"{path}: no row {row}")
        if specs[row].get("figure") != figure:
            raise ValueError(f"{path}: row {row} judges {specs[row].get('figure')}, not {figure}")
        low, high = specs[row].get("min", -math.inf), specs[row].get("max", math.inf)
        if not (low < high and (math.isfinite(low) or math.isfinite(high))):
            raise ValueError(f"{path}: row {row} has no usable limit")
        limits[row] = (float(low), float(high))
    return limits


def within(value, limit):
    low, high = limit
    return low <= finite(value) <= high


def judge(figures, limits):
    """The row values of one point, its worst figures and the rows it misses.
    figures holds the osc figures under each control current, and the tune and
    supply series under their bench names."""
    for key in (*CURRENTS, "tune", "supply"):
        if key not in figures:
            raise ValueError(f"no figures for {key}")
    nominal = figures[NOMINAL_IO]
    values = {
        "freq_20n": [number(nominal, "f_khz")],
        "tune_slope": figures["tune"].get("slope", []),
        "settle": [number(figures[io], "settle_pct") for io in CURRENTS],
        "thd_20n": [number(nominal, "thd_pct_outi"), number(nominal, "thd_pct_outq")],
        "idd_20n": [number(nominal, "idd_ua")],
        "supply_pushing": figures["supply"].get("df_pct", []),
    }
    if len(values["tune_slope"]) != 4 or len(values["supply_pushing"]) != 2:
        raise ValueError("tune needs four slopes and supply two changes")
    return {
        "f_khz": values["freq_20n"][0],
        "slope": farthest(values["tune_slope"], 1.0),
        "settle_pct": largest(values["settle"]),
        "thd_pct": largest(values["thd_20n"]),
        "idd_ua": values["idd_20n"][0],
        "df_pct": farthest(values["supply_pushing"], 0.0),
        "misses": [row for row in ROWS if not all(within(value, limits[row]) for value in values[row])],
    }


# REPORT
def grid_table(headings, rows):
    cells = [list(headings)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headings))]
    rule = lambda mark: "+" + "+".join(mark * (width + 2) for width in widths) + "+"
    line = lambda row: "| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |"
    return "\n".join([rule("-"), line(cells[0]), rule("=")] + [part for row in cells[1:] for part in (line(row), rule("-"))])


def point_cells(point):
    return (point.process, f"{point.temperature:g}", point.cap or "nominal", f"{point.supply:.1f}", spec_corner(point))


def summary_table(study_points, verdicts):
    headings = ("process", "T (C)", "MiM", "VDD (V)", "spec corner", "f at 20 nA (kHz)", "worst slope",
                "worst settle (%)", "worst THD (%)", "IDD (uA)", "worst df (%)", "misses")
    rows = []
    for point in study_points:
        verdict = verdicts[point]
        rows.append((*point_cells(point), f"{verdict['f_khz']:.2f}", f"{verdict['slope']:.3f}",
                     f"{verdict['settle_pct']:.2f}", f"{verdict['thd_pct']:.2f}", f"{verdict['idd_ua']:.3f}",
                     f"{verdict['df_pct']:+.2f}", ", ".join(verdict["misses"]) or "none"))
    return grid_table(headings, rows)


def supply_pairs(study_points):
    """The low-supply points and the points of the same process, temperature
    and MiM corner at other supplies."""
    pairs = {(point.process, point.temperature, point.cap) for point in study_points if point.supply == LOW_SUPPLY}
    return [point for point in study_points if (point.process, point.temperature, point.cap) in pairs]


def supply_table(selected, results):
    rows = []
    for point in selected:
        supply = results[point]["supply"]
        rows.append((*point_cells(point), " / ".join(f"{vdd:.1f}" for vdd in supply["vdd"]),
                     *(f"{value:.2f}" for value in supply["f_khz"]), *(f"{value:+.2f}" for value in supply["df_pct"])))
    headings = ("process", "T (C)", "MiM", "VDD (V)", "spec corner", "supplies (V)",
                "f low (kHz)", "f mid (kHz)", "f high (kHz)", "df mid (%)", "df high (%)")
    return grid_table(headings, rows)


def tune_table(selected, results):
    currents = [f"{value:g}" for value in TUNE_CURRENTS]
    headings = ("process", "T (C)", "MiM", "VDD (V)", *(f"f {current} nA (kHz)" for current in currents),
                *(f"slope {low} to {high}" for low, high in zip(currents, currents[1:])))
    rows = [(*point_cells(point)[:4], *(f"{value:.2f}" for value in results[point]["tune"]["f_khz"]),
             *(f"{value:.3f}" for value in results[point]["tune"]["slope"])) for point in selected]
    return grid_table(headings, rows)


def osc_table(selected, results):
    headings = [f"{name} {io * 1e9:g} nA" for io in CURRENTS for name in ("f (kHz)", "settle (%)", "cycles")]
    rows = []
    for point in selected:
        cells = []
        for io in CURRENTS:
            figures = results[point][io]
            cells += [f"{figures['f_khz']:.2f}", f"{figures['settle_pct']:.2f}", str(figures["cycles"])]
        rows.append((*point_cells(point)[:4], *cells))
    return grid_table(("process", "T (C)", "MiM", "VDD (V)", *headings), rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="osc_core schematic over process, temperature, MiM and supply points")
    parser.parse_args(argv)
    limits = read_limits()
    text = osc_core.read_cell()
    study_points = points()

    results, failures = run_study(text, study_points)
    if failures:
        for point, bench, error in failures:
            bench_name = f"osc {bench * 1e9:g} nA" if isinstance(bench, float) else bench
            print(f"error: {tag(point)} {bench_name}: {error}", file=sys.stderr)
        print(f"error: {len(failures)} runs failed, no table is printed", file=sys.stderr)
        return 1

    verdicts = {point: judge(results[point], limits) for point in study_points}
    print(f"osc_core schematic, {len(study_points)} points, runs under {RUNS.relative_to(osc_core.ROOT)}")
    print(summary_table(study_points, verdicts))
    missed = [point for point in study_points if verdicts[point]["misses"]]
    print(f"{len(missed)} of {len(study_points)} points miss at least one row")
    print()
    pairs = supply_pairs(study_points)
    print("Supply bench around the low-supply points")
    print(supply_table(pairs, results))
    print()
    print("Tune bench at the points that miss tune_slope")
    print(tune_table([point for point in missed if "tune_slope" in verdicts[point]["misses"]], results))
    print()
    print("Osc bench at the points that miss a row or sit around the low-supply points")
    print(osc_table([point for point in study_points if point in missed or point in pairs], results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
