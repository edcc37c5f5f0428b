"""Lock time from RSTN release: the logic on Icarus, closed around the plant."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from simulate import SimulationError, build, run_cases  # noqa: E402


class LockTimeError(RuntimeError):
    """No lock, no settling, or a simulation that did not run."""


def lock_times(params_path, ratios, folder):
    """Time from RSTN release to LOCK and to the phase error settling within 100 ps,
    at each ratio, from one simulation in folder; {ratio: {"lock_us", "settle_us",
    "lock_time_us" (the later of the two), "band"}}."""
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise LockTimeError(f"no parameter file {params_path}")
    names = [f"lock_time_{ratio}" for ratio in ratios]
    if any(ratio not in (6, 7, 8) for ratio in ratios):
        raise LockTimeError(f"ratios {ratios} are not all of 6, 7, 8")
    try:
        runner = build(folder)
        results = run_cases(runner, folder, names, env={"LOGIC_PARAMS": str(params_path)})
    except SimulationError as error:
        raise LockTimeError(str(error)) from None
    times = {}
    for ratio, name in zip(ratios, names):
        result = results[name]
        if result is None or result.get("crash"):
            detail = result["crash"] if result else "no result"
            raise LockTimeError(f"/{ratio}: the case did not run to its end: {detail}")
        missed = [f"{item['what']} ({item['detail']})" for item in result["checks"] if not item["ok"]]
        if missed:
            raise LockTimeError(f"/{ratio}: " + "; ".join(missed))
        figures = result["figures"]
        times[ratio] = {"lock_us": figures["lock_us"], "settle_us": figures["settle_us"],
                        "lock_time_us": max(figures["lock_us"], figures["settle_us"]),
                        "band": figures["band"]}
    return times


def lock_time(params_path, ratio, folder):
    """lock_times at one ratio."""
    return lock_times(params_path, [ratio], folder)[ratio]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="LoopParams JSON")
    parser.add_argument("folder", help="folder for the build and the run")
    parser.add_argument("ratios", nargs="*", type=int, default=[6, 7, 8])
    args = parser.parse_args()
    try:
        times = lock_times(args.params, args.ratios, args.folder)
    except LockTimeError as error:
        print(f"error: {error}")
        return 1
    for ratio, figures in times.items():
        print(f"/{ratio}: band {figures['band']}, LOCK {figures['lock_us']:.3f} us, "
              f"settled {figures['settle_us']:.3f} us, lock time {figures['lock_time_us']:.3f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
