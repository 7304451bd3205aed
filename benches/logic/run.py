# =============================================================================
# run.py                         logic bench: RTL against the plant, Icarus
# =============================================================================
#
#   python3 -m benches.logic.run [--out DIR] [--step-mhz 5] [--corners tt slow fast]
#                                [--processes 2]
#
# Builds rtl/ for Icarus, writes the plan of cases, runs it through cocotb
# in side-by-side parts (one Icarus process each, a line as each ends) and
# prints a pass or fail line a case, then the figures. Exits 1 when the
# simulation does not run or does not report every case; failing cases are
# counted in `failures`, not in the exit status.

import argparse
import concurrent.futures
import json
import multiprocessing
import os
import pathlib
import resource
import sys
import time
import zlib

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.logic import measure                                        # noqa: E402
from model import params as parameters                                  # noqa: E402
from model.plant import TuningCurve                                     # noqa: E402
from model.sweep import COUNT_OFFSETS, case_target, load_case, sweep_targets  # noqa: E402

CORNERS = ("tt", "slow", "fast")
NAMED_CASES = ("below_centre_75mhz_typical.json", "below_centre_85mhz_slow.json",
               "lock_time_wide_dead_band_fast.json")
AMPLITUDE = "tests/cases/logic_amplitude.json"
OUTSIDE_MHZ = 300.0


PARAMS_DIR = ROOT / "model"


def params_file(corner):
    return str(PARAMS_DIR / f"params_{corner}.json")


# ---- plan -----------------------------------------------------------------------
def sweep_jobs(params_path, corner, step_hz, offsets=COUNT_OFFSETS):
    params = parameters.load(params_path)
    jobs = []
    for target in sweep_targets(params, step_hz):
        for offset in offsets:
            jobs.append({"kind": "lock", "group": f"sweep {corner}", "params": params_path,
                         "target_hz": float(target), "count_error": offset,
                         "label": f"sweep {corner} {target * 1e-9:.4f} GHz count {offset:+d}"})
    return jobs


def named_jobs():
    jobs = []
    for name in NAMED_CASES:
        path = ROOT / "tests" / "cases" / name
        case = load_case(path)
        source = str(PARAMS_DIR / pathlib.Path(case["params"]).name)
        params = parameters.with_changes(parameters.load(source), case.get("changes", {}))
        target = case_target(params, case)
        for offset in case["count_offsets"]:
            jobs.append({"kind": "lock", "group": "named", "params": source,
                         "changes": case.get("changes", {}), "target_hz": float(target),
                         "count_error": offset,
                         "label": f"{case['name']} ({target * 1e-9:.4f} GHz) count {offset:+d}"})
    return jobs


def function_jobs():
    tt, slow = params_file("tt"), params_file("slow")
    curve = TuningCurve(parameters.load(tt)["tank"])
    top = curve(0, 0) + OUTSIDE_MHZ * 1e6
    bottom = curve(curve.coarse_codes - 1, curve.fine_codes - 1) - OUTSIDE_MHZ * 1e6
    nominal = 12.8e9
    jobs = [
        {"kind": "cal_fail", "params": tt, "target_hz": top, "limit_us": 10,
         "label": f"cal fail, target {top * 1e-9:.3f} GHz above every band, tt"},
        {"kind": "cal_fail", "params": tt, "target_hz": bottom, "limit_us": 10,
         "label": f"cal fail, target {bottom * 1e-9:.3f} GHz below every band, tt"},
    ]
    for factor in (1.01, 0.99):
        jobs.append({"kind": "reference_stop", "params": tt, "target_hz": nominal,
                     "stop_us": 1.0, "return_factor": factor,
                     "label": f"reference stops 1 us, returns {100 * (factor - 1):+.0f} %, tt"})
    for corner in CORNERS:
        for half in (0.3, 0.7):
            jobs.append({"kind": "dead_band", "params": params_file(corner), "half_codes": half,
                         "null_code": 64.5, "hold_us": 2.0,
                         "label": f"dead band {half} codes, null at 64.5, {corner}"})
        jobs.append({"kind": "dead_band", "params": params_file(corner), "half_codes": 0.75,
                     "null_code": 64.5, "hold_us": 0.5, "drift_codes": 0.5, "drift_us": 1.0,
                     "settle_us": 3.0, "judge_us": 1.5,
                     "label": f"dead band 0.75 codes drifting half a code in locked mode, {corner}"})
    for curve_name in json.loads((ROOT / AMPLITUDE).read_text())["curves"]:
        jobs.append({"kind": "amplitude", "params": tt, "target_hz": nominal, "curve": curve_name,
                     "label": f"amplitude calibration, {curve_name} swing"})
    jobs.append({"kind": "re_search", "params": tt, "target_hz": nominal, "jump_mhz": 60.0,
                 "lol_limit_us": 3.0,
                 "label": "re-search after loss of lock, tank 60 MHz fast at once, tt"})
    jobs.append({"kind": "re_search", "params": slow, "target_hz": nominal,
                 "ramp_mhz_per_us": 3.0, "lol_limit_us": 30.0,
                 "label": "re-search after loss of lock, tank drifting 3 MHz/us to a bank end, slow"})
    return jobs


def number(jobs):
    """Ids in plan order; each job's initial phase seeded from its label, so
    that a case starts alike in any plan."""
    for index, job in enumerate(jobs):
        job["id"] = index
        job["seed"] = zlib.crc32(job["label"].encode())


def build_plan(corners, step_hz, kinds):
    jobs = [{"kind": "interface", "label": "ports against the interface"}]
    if "sweep" in kinds:
        for corner in corners:
            jobs += sweep_jobs(params_file(corner), corner, step_hz)
    if "named" in kinds:
        jobs += named_jobs()
    if "function" in kinds:
        jobs += function_jobs()
    number(jobs)
    return {"amplitude": str(ROOT / AMPLITUDE), "jobs": jobs}


# ---- simulation -------------------------------------------------------------------
def rtl_sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    package = [path for path in files if path.name.endswith("_pkg.sv")]
    return package + [path for path in files
                      if path not in package and not path.name.endswith("_cosim.sv")]


def run_part(plan, part_dir):
    """Build and run one Icarus process on a part of the plan; its records,
    wall and CPU seconds, and an error text or None."""
    from cocotb_tools.runner import get_runner

    began, cpu_began = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    part_dir.mkdir(parents=True, exist_ok=True)
    for old in part_dir.glob("trace_*.csv"):
        old.unlink()
    plan_path, results_path = part_dir / "plan.json", part_dir / "results.jsonl"
    plan_path.write_text(json.dumps(plan))
    results_path.write_text("")
    env = {"PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])),
           "NEVQUAD_LOGIC_PLAN": str(plan_path), "NEVQUAD_LOGIC_RESULTS": str(results_path)}
    error = None
    runner = get_runner("icarus")
    try:
        runner.build(sources=rtl_sources(), hdl_toplevel="nevquad_logic",
                     build_dir=part_dir / "sim", always=True, timescale=("1ns", "1ps"),
                     log_file=part_dir / "build.log")
        runner.test(test_module="benches.logic.cases", hdl_toplevel="nevquad_logic",
                    build_dir=part_dir / "sim", test_dir=part_dir, extra_env=env,
                    results_xml=str(part_dir / "results.xml"), log_file=part_dir / "sim.log")
    except (SystemExit, RuntimeError, OSError) as caught:
        error = f"simulation did not finish ({caught}); see {part_dir / 'sim.log'}"
    records = {}
    for line in results_path.read_text().splitlines():
        record = json.loads(line)
        records[record["id"]] = record
    cpu_ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_ended.ru_utime + cpu_ended.ru_stime) - (cpu_began.ru_utime + cpu_began.ru_stime)
    return records, time.time() - began, cpu, error


def simulate(plan, out, processes=2):
    """Run the plan in parts side by side, each job in one part; the records,
    one a job that reported. A line is printed as each part ends."""
    out.mkdir(parents=True, exist_ok=True)
    processes = max(1, min(processes, len(plan["jobs"])))
    parts = []
    for index in range(processes):
        part = dict(plan, jobs=plan["jobs"][index::processes])
        parts.append((part, out / f"part{index + 1}"))

    records = {}
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=processes, mp_context=context) as pool:
        futures = {pool.submit(run_part, part, part_dir): (index, part)
                   for index, (part, part_dir) in enumerate(parts)}
        for future in concurrent.futures.as_completed(futures):
            index, part = futures[future]
            try:
                part_records, wall, cpu, error = future.result()
            except Exception as caught:                                  # noqa: BLE001
                part_records, wall, cpu = {}, 0.0, 0.0
                error = f"{type(caught).__name__}: {caught}"
            records.update(part_records)
            print(f"# part {index + 1} of {processes} ended: {len(part_records)} of "
                  f"{len(part['jobs'])} jobs reported, {wall:.0f} s wall, {cpu:.0f} s CPU", flush=True)
            if error:
                print(f"error: part {index + 1}: {error}", flush=True)
    return records


# ---- report ------------------------------------------------------------------------
def line(record):
    extra = []
    if record.get("lock_time_us") is not None:
        extra.append(f"lock {record['lock_time_us']:.3f} us")
    if record.get("turn_on_mhz"):
        extra.append(f"turn-on {measure.worst(record['turn_on_mhz']):+.2f} MHz")
    if "coarse" in record:
        extra.append(f"coarse {record['coarse']} fine {record['fine']}")
    if record.get("centre_codes") is not None:
        extra.append(f"held {record['centre_codes']:+.2f} codes from the null")
    for key in ("amp", "swing_v", "weak_sel", "after_drift"):
        if key in record:
            extra.append(f"{key} {record[key]}")
    verdict = "pass" if record["passed"] else "fail"
    text = f"{verdict}: {record['label']}" + (f" ({', '.join(extra)})" if extra else "")
    if not record["passed"]:
        text += f": {'; '.join(record['faults'])}\n    trace: {record.get('trace', '')}"
    return text


def report(plan, records):
    """Print the lines and figures; the failure count."""
    failures = 0
    groups = {}
    for job in plan["jobs"]:
        record = records.get(job["id"])
        if record is None:
            failures += 1
            print(f"fail: {job['label']}: no result (the simulation stopped before it)")
            continue
        if not record["passed"]:
            failures += 1
        if job.get("group", "").startswith("sweep"):
            groups.setdefault(job["group"], []).append(record)
            if not record["passed"]:
                print(line(record))
        else:
            print(line(record))

    lock_times, turn_ons = [], []
    centres = [r["centre_codes"] for r in records.values() if r.get("centre_codes") is not None]
    for group, members in groups.items():
        times = [r["lock_time_us"] for r in members if r.get("lock_time_us") is not None]
        distances = [r["centre_codes"] for r in members if r.get("centre_codes") is not None]
        detunings = [value for r in members for value in r.get("turn_on_mhz", [])]
        failed = sum(not r["passed"] for r in members)
        corner = group.split()[1]
        verdict = "pass" if not failed else "fail"
        text = f"{verdict}: {group}: {len(members)} runs, {failed} failing"
        if times:
            slowest = max((r for r in members if r.get("lock_time_us") is not None),
                          key=lambda r: r["lock_time_us"])
            text += f", lock time worst {max(times):.3f} us ({slowest['label']})"
            print(f"lock_time_us_{corner} = {max(times):.4g}")
        if distances:
            text += f", held code from the null worst {measure.worst(distances):+.2f} codes"
            print(f"centre_codes_{corner} = {abs(measure.worst(distances)):.4g}")
        if detunings:
            widest = max((r for r in members if r.get("turn_on_mhz")),
                         key=lambda r: abs(measure.worst(r["turn_on_mhz"])))
            text += (f", turn-on detuning worst {measure.worst(detunings):+.2f} MHz "
                     f"({widest['label']})")
            print(f"turn_on_detuning_mhz_{corner} = {abs(measure.worst(detunings)):.4g}")
        print(text)
        lock_times += times
        turn_ons += detunings
    if lock_times:
        print(f"lock_time_us = {max(lock_times):.4g}")
    if turn_ons:
        print(f"turn_on_detuning_mhz = {abs(measure.worst(turn_ons)):.4g}")
    if centres:
        print(f"centre_codes = {abs(measure.worst(centres)):.4g}")
    print(f"failures = {failures}")
    return failures


def main(argv=None):
    global PARAMS_DIR
    parser = argparse.ArgumentParser(prog="python3 -m benches.logic.run")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR")
                        or str(ROOT / "build" / "logic" / "bench"))
    parser.add_argument("--step-mhz", type=float, default=5.0,
                        help="sweep step over 12.48 to 13.12 GHz (default 5 MHz)")
    parser.add_argument("--processes", type=int, default=2,
                        help="Icarus processes side by side (default 2)")
    parser.add_argument("--params-dir", default=str(PARAMS_DIR),
                        help="folder of params_<corner>.json (default model/)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--only", nargs="+", default=["sweep", "named", "function"],
                        choices=["sweep", "named", "function"])
    parser.add_argument("--match", help="run only the jobs whose label holds this text")
    parser.add_argument("--dump", action="store_true", help="write each job's trace as CSV")
    args = parser.parse_args(argv)
    if not args.step_mhz > 0:
        parser.error("--step-mhz must be positive")
    if args.processes < 1:
        parser.error("--processes must be at least 1")

    PARAMS_DIR = pathlib.Path(args.params_dir).resolve()
    began = time.time()
    out = pathlib.Path(args.out).resolve() / "logic_bench"
    try:
        plan = build_plan(args.corners, args.step_mhz * 1e6, args.only)
        if args.match:
            plan["jobs"] = [job for job in plan["jobs"] if args.match in job["label"]]
        plan["dump"] = args.dump
    except (parameters.ParamError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        print("failures = 1")
        return 1
    print(f"# logic bench: RTL (rtl/*.sv, Icarus, cocotb) against the plant model; "
          f"sweep step {args.step_mhz:g} MHz, corners {' '.join(args.corners)}, "
          f"parameters {PARAMS_DIR}/params_<corner>.json, "
          f"{len(plan['jobs'])} jobs in {args.processes} processes", flush=True)
    records = simulate(plan, out, args.processes)
    report(plan, records)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"# logic bench wall time {time.time() - began:.0f} s, CPU "
          f"{sum(u.ru_utime + u.ru_stime for u in used):.0f} s on {args.processes} processes")
    return 0 if len(records) == len(plan["jobs"]) else 1


if __name__ == "__main__":
    sys.exit(main())
