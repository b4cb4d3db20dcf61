# -----------------------------------------------------------------------------
# training.py  RTL training and retraining on a corner's model
# -----------------------------------------------------------------------------

import contextlib
import json
import os
import resource
import sys
from pathlib import Path

import cocotb

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

TOPLEVEL   = "logic_harness"
SAMPLER    = "loopback_sampler.sv"
MODULE     = "training"
BLOCKS_ENV = "TRAINING_BLOCKS"
SEED_ENV   = "TRAINING_SEED"
RESULT_ENV = "TRAINING_RESULT"
EYE_ENV    = "TRAINING_EYE"     # "still" trains on an analytic eye instead of the blocks
KEYS       = ["codes", "training_us", "retrain_us", "training_crosses", "training_points",
              "retrain_crosses", "retrain_points", "trace"]
# Assertion rewriting off: cocotb's default rewrites every imported file,
# which makes the model's imports four times slower inside the simulator.
SIM_ENV    = {"COCOTB_REWRITE_ASSERTION_FILES": "", "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}


class TrainingError(Exception):
    """The RTL could not be trained on the model, or left no result."""


# =============================================================================
# Runner
# =============================================================================

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@contextlib.contextmanager
def outside_pytest():
    """Hides pytest from the cocotb runner, which otherwise exits on the
    first failed cocotb test instead of returning, so that the result file
    decides in every caller."""
    hidden = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        yield
    finally:
        if hidden is not None:
            os.environ["PYTEST_CURRENT_TEST"] = hidden


def simulate(folder, label, toplevel, module, extra_env, seed):
    """Builds a harness on the RTL in folder/build_LABEL and runs a cocotb
    module in it, with logs build_LABEL.log and sim_LABEL.log."""
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / name for name in (SAMPLER, f"{toplevel}.sv")]
    build = folder / f"build_{label}"
    runner = get_runner("icarus")
    with outside_pytest():
        try:
            runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=build, always=True,
                         timescale=("1ps", "1fs"), log_file=folder / f"build_{label}.log")
        except (RuntimeError, SystemExit, OSError):
            raise TrainingError(f"the {label} harness does not build, see build_{label}.log") from None
        try:
            runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=build, test_dir=build, seed=seed,
                        results_xml=str(build / "results.xml"), log_file=folder / f"sim_{label}.log",
                        extra_env={**SIM_ENV, **extra_env})
        except (RuntimeError, SystemExit, OSError):
            raise TrainingError(f"the {label} simulation did not run to its end, see sim_{label}.log") from None


def read_result(path):
    """The test's result, checked for every figure."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError:
        raise TrainingError(f"the training left no result in {Path(path).name}") from None
    except json.JSONDecodeError as problem:
        raise TrainingError(f"the training result is garbled: {problem.msg}") from None
    if not isinstance(data, dict):
        raise TrainingError("the training result is not a table")
    if data.get("reason"):
        raise TrainingError(data["reason"])
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise TrainingError(f"the training result lacks {', '.join(missing)}")
    for key in KEYS:
        if key in ("codes", "trace"):
            continue
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise TrainingError(f"the training result's {key} is {value!r}")
    codes = data["codes"]
    if not isinstance(codes, dict) or sorted(codes) != sorted(["pg1r", "pg2r", "pg1f", "pg2f"]):
        raise TrainingError(f"the training result's codes are {codes!r}")
    trace = data["trace"]
    if not isinstance(trace, list) or not all(isinstance(entry, list) and len(entry) == 2 for entry in trace):
        raise TrainingError("the training result's trace is garbled")
    data["trace"] = [tuple(entry) for entry in trace]
    return data


def train_corner(blocks_path, folder, seed=1, eye=None):
    """Trains the RTL from reset on the model of the block figures, scans the
    margin map, takes the lane to IDLE and retrains it. Returns the codes in
    the lane's form, the RTL's own times, crosses and points of both, the
    training trace, the map and the CPU seconds, children included."""
    start = cpu_seconds()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "training.json"
    if result.exists():
        result.unlink()
    environment = {BLOCKS_ENV: str(Path(blocks_path).resolve()), SEED_ENV: str(int(seed)), RESULT_ENV: str(result)}
    if eye:
        environment[EYE_ENV] = eye
    simulate(folder, "training", TOPLEVEL, MODULE, environment, int(seed))

    found = read_result(result)
    found["cpu_s"] = cpu_seconds() - start
    return found


# =============================================================================
# Test
# =============================================================================

@cocotb.test()
async def train_and_retrain(top):
    import eyes
    import logic_cases as cases
    from model import blocks as block_figures
    from model import loopback

    path = Path(os.environ[RESULT_ENV])
    found = {}
    try:
        if os.environ.get(EYE_ENV) == "still":
            source = cases.still_eye()
        elif os.environ.get(EYE_ENV):
            raise TrainingError(f"no analytic eye named {os.environ[EYE_ENV]}")
        else:
            blocks = block_figures.load(os.environ[BLOCKS_ENV])
            source = loopback.ModelLoopback(blocks, seed=int(os.environ[SEED_ENV]), noise=True,
                                            offset_mv=cases.MODEL_OFFSET_MV, delay=cases.MODEL_DELAY)
        bench = cases.Bench(top, source)
        result = await bench.train()
        if result["state"] != cases.MISSION:
            raise TrainingError(f"training ended in {cases.state_name(result['state'])}"
                                f" with cause {result['status']['cause']}")
        found = {"codes": await bench.read_codes(), "training_us": result["us"],
                 "training_crosses": result["crosses"], "training_points": result["points"],
                 "score": result["score"], "trace": [[entry["cross"], entry["score"]] for entry in bench.crosses]}

        # margin map of the trained codes
        await bench.write(cases.CONTROL, 1)
        await bench.wait_state(cases.SCAN, 2)
        if await bench.wait_state((cases.MISSION, cases.FAIL), 60) != cases.MISSION:
            raise TrainingError("the scan after training did not return to MISSION")
        found["map"] = [await bench.read(cases.MAP + address) for address in range(256)]

        top.idle.value = 1
        await bench.wait_state(cases.IDLE, 2)
        await bench.write(cases.CONTROL, 2)
        await bench.wait_state(cases.RETRAIN, 2)
        top.idle.value = 0
        state = await bench.wait_state((cases.MISSION, cases.FAIL), 40)
        if state != cases.MISSION:
            raise TrainingError(f"retraining ended in {cases.state_name(state)}")
        counters = await bench.counters()
        found |= {"retrain_us": counters["us"], "retrain_crosses": counters["crosses"],
                  "retrain_points": counters["points"], "retrained_codes": await bench.read_codes()}
    except (TrainingError, cases.CaseFailure, block_figures.BlockError) as problem:
        found["reason"] = str(problem)
    path.write_text(json.dumps(found, indent=1))
    assert not found.get("reason"), found.get("reason")
