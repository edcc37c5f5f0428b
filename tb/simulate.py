"""Build the control logic for Icarus and run bench cases."""
import json
import shutil
import sys
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
MODULES = ("pll_ctrl", "pll_seq", "pll_fcount", "pll_lockdet", "pll_regs")
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in MODULES]
TOP = "pll_ctrl"
SEED = 1

# Quiet simulator chatter, so that only the cases' progress lines reach the console; the
# model's numpy runs single-threaded, as every bench here does.
QUIET = {"COCOTB_LOG_LEVEL": "WARNING", "GPI_LOG_LEVEL": "WARNING",
         "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}

for path in (str(TB), str(ROOT)):
    if path not in sys.path:
        sys.path.insert(0, path)


class SimulationError(RuntimeError):
    """The logic could not be built or a simulation did not run to its end."""


def build(folder):
    """Compile rtl/ into folder/sim; returns the runner."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SimulationError("iverilog or vvp is not on PATH")
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "build.log"
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=folder / "sim",
                     timescale=("1ns", "1ps"), build_args=["-Wall"], always=True, log_file=log)
    except (Exception, SystemExit) as error:
        raise SimulationError(f"build failed ({error}); see {log}") from None
    text = log.read_text()
    if "error" in text.lower() or "warning" in text.lower():
        raise SimulationError(f"build reported errors or warnings; see {log}")
    return runner


def run_cases(runner, folder, names, env=None, first=1, total=None):
    """Run cases in one simulation, each from its own reset; returns {name: result or None}.

    A case that raised has its traceback under "crash"; a case with no result did not run."""
    folder = Path(folder).resolve()
    for name in names:
        stale = folder / name / "result.json"
        if stale.exists():
            stale.unlink()
    extra = dict(QUIET, LOGIC_CASES=",".join(names), LOGIC_RESULTS=str(folder),
                 LOGIC_FIRST=str(first), LOGIC_TOTAL=str(total or len(names)))
    extra.update(env or {})
    error = None
    try:
        runner.test(test_module="cases", hdl_toplevel=TOP, build_dir=folder / "sim",
                    test_dir=folder, extra_env=extra, seed=SEED,
                    results_xml=str(folder / "results.xml"))
    except (Exception, SystemExit) as failure:
        error = failure
    results = {}
    for name in names:
        path = folder / name / "result.json"
        results[name] = json.loads(path.read_text()) if path.exists() else None
    if error is not None and all(result is None for result in results.values()):
        raise SimulationError(f"simulation failed ({error})")
    return results
