import datetime
import json
import subprocess
import time
from pathlib import Path

from meadow import design as designs

# FORMS
# Each form is one signoff sim run in its own folder, because signoff empties its output folder first.
FORMS = {
    "mismatch": ["tran", "--samples", "{samples}"],
    "leak_sweep": ["leak_sweep"],
    "noise_spectrum": ["noise_spectrum"],
    "pulses": ["pulses"],
}


class CharacteriseError(designs.DesignError):
    pass


def tree_state(root=".", own=()):
    """The commit of HEAD and whether the work tree differs from it, leaving out the paths in own."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], cwd=root,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise designs.DesignError(f"git cannot name the commit of {Path(root).resolve()}: {error}") from error

    # git names paths from the top of the work tree
    top = Path(root).resolve()
    inside = []
    for path in map(Path, own):
        path = path.resolve() if path.is_absolute() else (top / path).resolve()
        if path.is_relative_to(top):
            inside.append(path.relative_to(top).as_posix())
    own = inside

    changed = []
    for line in status.stdout.splitlines():
        name = line[3:].split(" -> ")[-1].strip('"').rstrip("/")
        if not any(name == path or name.startswith(path + "/") for path in own):
            changed.append(name)
    return commit.stdout.strip(), bool(changed)


def commands(config, output, samples, jobs):
    found = {}
    for name, benches in FORMS.items():
        line = ["signoff", "sim", str(config)] + [word.format(samples=samples) for word in benches]
        line += ["--out", str(Path(output) / name)]
        if jobs:
            line += ["-j", str(jobs)]
        found[name] = line
    return found


def command(arguments):
    output = Path(arguments.output)
    if output.exists() and not output.is_dir():
        raise CharacteriseError(f"{output}: is a file, not a directory for the characterisation")
    if arguments.samples < 1:
        raise CharacteriseError(f"--samples {arguments.samples}: the mismatch form needs at least one sample")
    output.mkdir(parents=True, exist_ok=True)

    # A run.json is written only at the end, so a stopped run leaves none behind.
    record = output / "run.json"
    record.unlink(missing_ok=True)

    commit, changed = tree_state()
    date = datetime.datetime.now(datetime.timezone.utc).replace(microsecond=0).isoformat()
    start = time.monotonic()
    runs = []
    for name, line in commands(arguments.config, output, arguments.samples, arguments.jobs).items():
        print(" ".join(line), flush=True)
        begun = time.monotonic()
        with (output / f"{name}.log").open("w") as log:
            result = subprocess.run(line, stdout=log, stderr=subprocess.STDOUT, text=True)
        seconds = round(time.monotonic() - begun, 1)
        last = (output / f"{name}.log").read_text().strip().splitlines()[-1:] or [""]
        print(f"  exit {result.returncode} after {seconds} s: {last[0]}", flush=True)
        runs.append({"form": name, "command": " ".join(line), "exit": result.returncode, "seconds": seconds,
                     "log": str(output / f"{name}.log"), "last_line": last[0]})

    record.write_text(json.dumps({
        "commit": commit,
        "uncommitted_changes": changed,
        "date": date,
        "seconds": round(time.monotonic() - start, 1),
        "samples": arguments.samples,
        "commands": runs,
    }, indent=1) + "\n")
    print(f"wrote {record}")

    # signoff sim exits 1 for a missed row as well as for a failed run; its log tells which
    failed = [run["form"] for run in runs if run["exit"] != 0]
    if failed:
        print(f"meadow: signoff sim exited non-zero for {', '.join(failed)}; see their logs in {output}")
        return 1
    return 0
