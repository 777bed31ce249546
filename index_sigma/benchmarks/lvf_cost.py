import json
import os
import sys
import time
from pathlib import Path

from ..char import flow, lvf, nldm, samples
from ..char.bench import CellSpec
from ..spice import pool
from .parse import BenchmarkError

CORNER = "tt_027C_1v80"
CELLS = ("sky130_fd_sc_hd__inv_8", "index_sigma_nand3_1_tied")

# parts of a sample's CPU, by the first word of the ngspice command
PARTS = {"setseed": "mc_source", "mc_source": "mc_source", "alter": "overrides",
         "option": "overrides", "tran": "transient", "destroy": "transient"}
ORDER = ("mc_source", "overrides", "transient", "measurement", "store", "other")


class Meter:
    """CPU seconds of one worker's ngspice commands and goal functions, by part."""

    def __init__(self, bench):
        self.seconds = dict.fromkeys(ORDER, 0.0)
        engine = bench.engine
        command, goal, vector = engine.command, bench._goal, engine.vector

        def timed(part, function):
            def call(*args, **keywords):
                started = time.process_time()
                try:
                    return function(*args, **keywords)
                finally:
                    self.seconds[part(args)] += time.process_time() - started
            return call

        engine.command = timed(lambda args: PARTS.get(args[0].split()[0], "other"), command)
        engine.vector = timed(lambda args: "measurement", vector)
        bench._goal = timed(lambda args: "measurement", goal)


def corner_points(library, cell, corner=CORNER):
    """The four corners of the cell's committed LVF index at the corner, as sample points."""
    entry = flow.cell_entries(names=[cell])[0]
    group = CellSpec.from_entry(entry).groups[0]
    index_1, index_2 = flow.committed_lvf_index(library, {corner: [cell]})[
        (corner, cell, group.label)]
    temp = flow.CORNERS[corner].temp
    return entry, [samples.Point(corner, temp, group.arcs[0].label, slew, load)
                   for slew in (index_1[0], index_1[-1]) for load in (index_2[0], index_2[-1])]


def job_cost(entry, settings, model_path, tasks, numbers, transient, folder):
    """CPU seconds by part, transients and time points of samples numbers at tasks."""
    bench = samples.SampleBench(pool.engine(), CellSpec.from_entry(entry),
                                samples.Corner(samples.SECTION, samples.SECTION,
                                               settings.corner.vdd, settings.corner.temp),
                                model_path, settings.thresholds)
    bench.load()
    meter = Meter(bench)
    arcs = {arc.label: arc for arc in bench.cell.arcs}
    for number in numbers:
        bench.draw(number)
        stored = {point.key: bench.sample_arc(arcs[point.arc], point, settle, transient)
                  for point, settle in tasks}
        started = time.process_time()
        path = Path(folder) / f"{transient}-{number}.json"
        path.write_text(json.dumps({"seed": samples.seed(number), "points": stored}))
        os.replace(path, path.with_suffix(".done"))
        meter.seconds["store"] += time.process_time() - started
    return {"seconds": meter.seconds, "transients": bench.transients,
            "time_points": bench.time_points}


def sample_parts(library="lib", build="build", count=10, log=sys.stdout):
    """CPU of one sample by part, for the cells at the four corners of their committed LVF
    index, with either transient."""
    build = Path(build).resolve()
    folder = build / "run" / "sample_cost"
    folder.mkdir(parents=True, exist_ok=True)
    jobs, owners = [], []
    for cell in CELLS:
        entry, points = corner_points(library, cell)
        settings, _, _ = flow.settings_for(CORNER, build, [cell])
        (nominal,) = pool.run([(samples.job_nominal, (entry, settings, points))], build / "run",
                              f"sample cost: nominal points of {cell}", log)
        tasks = [(point, settle) for point, (_, settle) in zip(points, nominal)]
        model_path = str(samples.model_file(entry, build / "models"))
        for transient in samples.TRANSIENTS:
            jobs.append((job_cost, (entry, settings, model_path, tasks, range(count), transient,
                                    str(folder))))
            owners.append((cell, transient, len(tasks)))
    answers = pool.run(jobs, build / "run", "sample cost", log)

    rows = []
    for (cell, transient, points), answer in zip(owners, answers):
        per_sample = {part: seconds / count for part, seconds in answer["seconds"].items()}
        rows.append({"cell": cell, "transient": transient, "points": points, "samples": count,
                     "cpu_ms_a_sample": {part: value * 1e3 for part, value in per_sample.items()},
                     "cpu_ms_a_sample_total": sum(per_sample.values()) * 1e3,
                     "transients_a_sample": answer["transients"] / count,
                     "time_points_a_transient": answer["time_points"] / answer["transients"]})
    if not rows:
        raise BenchmarkError("no sample was timed")
    print(f"{'cell':26} {'transient':9} " + " ".join(f"{part:>11}" for part in ORDER) +
          f" {'total ms':>9} {'runs':>5} {'points/run':>10}", file=log)
    for row in rows:
        parts = " ".join(f"{row['cpu_ms_a_sample'][part]:11.1f}" for part in ORDER)
        print(f"{row['cell'].removeprefix('sky130_fd_sc_hd__'):26} {row['transient']:9} {parts} "
              f"{row['cpu_ms_a_sample_total']:9.1f} {row['transients_a_sample']:5.0f} "
              f"{row['time_points_a_transient']:10.0f}", file=log)
    reports = build / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "sample_cost.json").write_text(json.dumps({"corner": CORNER, "library": str(library),
                                              "rows": rows}, indent=1))
    return rows


def max_loads_of(entries, settings, build, log):
    """Each cell's max_capacitance by output at the settings' corner, from the result cache
    where make lib has filled it."""
    answers = pool.run([(nldm.job_max_capacitance, (entry, settings)) for entry in entries],
                       Path(build) / "run", "LVF cost: maximum loads", log)
    return dict(zip((entry["name"] for entry in entries), answers))


def side_by_side(build="build", log=sys.stdout, cells=CELLS, corner=CORNER,
                 transients=("former", "edge")):
    """The former and the new sample transient refining the same cells at one corner from the
    base grid, on the same seeds, each with its own sample store."""
    build = Path(build).resolve()
    if corner not in flow.CORNERS:
        raise BenchmarkError(f"unknown corner {corner}; known: {', '.join(flow.CORNERS)}")
    settings, entries, _ = flow.settings_for(corner, build, list(cells))
    loads = max_loads_of(entries, settings, build, log)
    rows = []
    for transient in transients:
        plan = lvf.Plan()
        for entry in entries:
            plan.add(settings, entry, loads[entry["name"]])
        results, summary, _ = lvf.characterise(plan, build / "run", build, log,
                                               store=build / "lvf" / f"cost_{transient}",
                                               transient=transient)
        for entry in entries:
            name = entry["name"]
            groups = [result for (_, cell, _), result in results.items() if cell == name]
            transients = summary["transients"][name]
            if not transients:
                raise BenchmarkError(f"{name} ran no transient with the {transient} transient, "
                                     f"because its samples came from the store; remove "
                                     f"{build / 'lvf' / f'cost_{transient}'} to measure again")
            rows.append({
                "cell": name, "transient": transient, "groups": len(groups),
                "index": [[len(result.index_1), len(result.index_2)] for result in groups],
                "points_simulated": summary["points_simulated"][f"{name} {corner}"],
                "cpu_seconds": summary["cpu_seconds"][name],
                "transients": transients,
                "time_points_a_transient": summary["time_points"][name] / transients,
                "rounds": summary["rounds"],
                "worst_probe": max(result.worst.get("share", 0.0) for result in groups)})
    print(f"{'cell':26} {'transient':9} {'index':>9} {'points':>6} {'CPU s':>8} "
          f"{'transients':>10} {'points/run':>10} {'rounds':>6} {'worst':>5}", file=log)
    for row in rows:
        index = ",".join(f"{a}x{b}" for a, b in row["index"])
        print(f"{row['cell'].removeprefix('sky130_fd_sc_hd__'):26} {row['transient']:9} "
              f"{index:>9} {row['points_simulated']:6d} {row['cpu_seconds']:8.0f} "
              f"{row['transients']:10d} {row['time_points_a_transient']:10.0f} "
              f"{row['rounds']:6d} {row['worst_probe']:5.2f}", file=log)
    reports = build / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / f"lvf_cost_{corner}.json").write_text(json.dumps({"corner": corner, "rows": rows},
                                                                indent=1))
    return rows
