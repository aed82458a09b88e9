import os
import subprocess
from pathlib import Path


def batch(folder, deck, error, *, timeout, log, failed, excused=None):
    """The output of `ngspice -b deck` on one thread in folder, also written to log. A non-zero exit, a time-out or
    a line that matches failed (unless it also matches excused) raises error."""
    folder = Path(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout,
                                env=environment)
    except FileNotFoundError:
        raise error("ngspice is not installed on this machine") from None
    except subprocess.TimeoutExpired:
        raise error(f"ngspice ran past {timeout} s on {folder / deck}") from None
    output = result.stdout + result.stderr
    log = folder / log
    log.write_text(output)
    errors = [line.strip() for line in output.splitlines()
              if failed.search(line) and not (excused and excused.search(line))]
    if result.returncode != 0 or errors:
        raise error(f"ngspice failed on {folder / deck} ({errors[0] if errors else f'exit {result.returncode}'}); "
                    f"see {log}")
    return output
