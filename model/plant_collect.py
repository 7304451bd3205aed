# =============================================================================
# plant_collect.py             corner runs into tests/cases/plant
# =============================================================================
#
#   python3 -m model.plant_collect RUNS [--into tests/cases/plant]
#
# RUNS holds, for each corner, the run folders of the osc and inj benches:
# as `make plant` leaves them (`signoff sim ... --out RUNS/<corner>/<bench>`),
# or with --spec a whole sign-off run's build/signoff/nevquad/spec, which
# holds osc/<corner> and inj/<corner>. It copies into <into>/<corner>/:
#   tuning.csv               the osc bench's band edges
#   runs.log                 the osc bench's band-holding line and the inj
#                            bench's tank-fit and injection-fit lines
#   characterisation.json    the inj bench's, whose tail DAC code (its own
#                            amplitude calibration) must be the osc bench's,
#                            with the turns of both strengths (the loop
#                            bench's settling run refuses a file without)
# A corner with any of these missing or unread fails the whole collection
# and nothing is written.

import argparse
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")
AMP_LINE = re.compile(r"^amp_code = (\d+)\s*$", re.M)
LINES = (("osc", re.compile(r"^band holding 12\.8 GHz: .*$", re.M)),
         ("inj", re.compile(r"^\* tank fit \(schematic, fit\.cir\): .*$", re.M)),
         ("inj", re.compile(r"^\* injection fit \(schematic, fit\.cir, strong\): .*$", re.M)))


def folders(runs, corner, spec):
    if spec:
        return runs / "osc" / corner, runs / "inj" / corner
    return tuple(runs / corner / bench / "spec" / bench / corner for bench in ("osc", "inj"))


def collect(runs, corner, spec, label):
    osc, inj = folders(runs, corner, spec)
    logs = {}
    for bench, folder in (("osc", osc), ("inj", inj)):
        path = folder / "command.log"
        if not path.is_file():
            raise SystemExit(f"{corner}: missing {path}")
        logs[bench] = path.read_text(errors="replace")
    lines = []
    for bench, pattern in LINES:
        found = pattern.findall(logs[bench])
        if len(found) != 1:
            raise SystemExit(f"{corner}: {len(found)} lines '{pattern.pattern}' in {bench}")
        lines.append(found[0])
    amps = AMP_LINE.findall(logs["osc"])
    if len(amps) != 1:
        raise SystemExit(f"{corner}: {len(amps)} amp_code lines in the osc bench's log")
    tuning = (osc / "tuning.csv")
    char = (inj / "characterisation.json")
    for path in (tuning, char):
        if not path.is_file():
            raise SystemExit(f"{corner}: missing {path}")
    data = json.loads(char.read_text())
    if data.get("corner") != corner:
        raise SystemExit(f"{corner}: {char} was made at corner {data.get('corner')}")
    if data.get("amp_code") != int(amps[0]):
        raise SystemExit(f"{corner}: the inj bench's fits ran at tail DAC code "
                         f"{data.get('amp_code')}, the osc bench calibrated {amps[0]}")
    turns = data.get("turns")
    if not (isinstance(turns, dict) and all(isinstance(turns.get(s), dict)
                                            for s in ("strong", "weak"))):
        raise SystemExit(f"{corner}: {char} holds no turns of both strengths")
    data["run"] = f"{label} (schematic)"
    # the band edges byte for byte (the osc bench's csv writer ends lines in CRLF)
    return {"tuning.csv": tuning.read_bytes(), "runs.log": ("\n".join(lines) + "\n").encode(),
            "characterisation.json": (json.dumps(data, indent=1) + "\n").encode()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path)
    parser.add_argument("--into", type=pathlib.Path, default=ROOT / "tests/cases/plant")
    parser.add_argument("--spec", action="store_true",
                        help="RUNS is a sign-off run's spec folder")
    parser.add_argument("--label", default="make plant run",
                        help="the run named in each file")
    args = parser.parse_args(argv)
    files = {corner: collect(args.runs, corner, args.spec, args.label) for corner in CORNERS}
    for corner, written in files.items():
        folder = args.into / corner
        folder.mkdir(parents=True, exist_ok=True)
        for name, text in written.items():
            (folder / name).write_bytes(text)
        print(f"{corner}: wrote {', '.join(written)} in {folder}")


if __name__ == "__main__":
    sys.exit(main())
