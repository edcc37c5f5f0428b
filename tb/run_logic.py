"""Logic bench: every case of tb/cases.py on Icarus, loops closed around the plant."""
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from simulate import ROOT, SimulationError, build, run_cases  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    from cases import CASES
    names = sys.argv[1:] or list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        print(f"no such case: {' '.join(unknown)}")
        return 2

    started = time.time()
    print(f"building rtl/ in {folder}", flush=True)
    try:
        runner = build(folder)
    except SimulationError as error:
        print(f"error: {error}")
        return 1

    # The reset case runs first in a simulation of its own, so that every register starts unknown
    groups = [[name] for name in names if name == "reset"] + [[name for name in names if name != "reset"]]
    results, first = {}, 1
    for group in filter(None, groups):
        try:
            results.update(run_cases(runner, folder, group, first=first, total=len(names)))
        except SimulationError as error:
            print(f"error: {error}")
            results.update({name: None for name in group})
        first += len(group)

    failures = sum(1 for result in results.values() if result
                   for item in result["checks"] if not item["ok"])
    unknown_outputs = sum(len(result["unknown"]) for result in results.values() if result)
    crashed = [name for name, result in results.items() if result is None or result.get("crash")]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{len(names)} cases in {time.time() - started:.1f} s, "
          f"CPU {usage.ru_utime + usage.ru_stime:.1f} s in simulations", flush=True)
    if crashed:
        print(f"error: {len(crashed)} cases did not run to their end: {' '.join(crashed)}")
        return 1
    print(f"failures = {failures}")
    print(f"x_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
