# ==============================================================================
# test_model.py    Plusargs and convergence of the real-number model
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model_run  # noqa: E402
import search  # noqa: E402

STARTUP_CYCLES = 4096
POINT = {"d_mid_ps": 0.402, "step_ps": 0.725, "cubic_ps": 5.9e-7, "d_peak_ps": 0.078,
         "sigma_ps": 2.09, "offset_ps": 15.0, "t0_ns": 0.175, "tau_ps": 45.5,
         "window_ns": 2.489, "seed": 3}
QUIET = {**POINT, "sigma_ps": 0.0}


def plusargs(parameters):
    return [f"+{name}={value}" for name, value in parameters.items()]


def vvp(image, folder, arguments):
    return subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True,
                          timeout=60, cwd=folder)


@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    return model_run.build_model(tmp_path_factory.mktemp("model"))


def slipped_model(folder, old, new):
    """A copy of the model with one slip, and the sources to build it with."""
    text = (ROOT / "model" / "entropy_model.sv").read_text()
    assert text.count(old) == 1
    copy = folder / "entropy_model.sv"
    copy.write_text(text.replace(old, new))
    return [copy if source.name == "entropy_model.sv" else source
            for source in model_run.MODEL_SOURCES]


# ------------------------------------------------------------------------------
# Plusargs
# ------------------------------------------------------------------------------

def test_model_prints_each_value_it_used(model_image, tmp_path):
    result = vvp(model_image, tmp_path, plusargs(POINT) + ["+stream=0"])
    assert result.returncode == 0, result.stdout + result.stderr
    model_run.check_parameters(POINT, model_run.parse_parameters(result.stdout))


@pytest.mark.parametrize("dropped", model_run.MODEL_PARAMETERS)
def test_missing_plusarg_stops_the_run(model_image, tmp_path, dropped):
    kept = {name: value for name, value in POINT.items() if name != dropped}
    result = vvp(model_image, tmp_path, plusargs(kept) + ["+stream=0"])
    assert result.returncode != 0
    assert f"+{dropped} is missing" in result.stdout + result.stderr
    assert "model_code" not in result.stdout


@pytest.mark.parametrize("name,value", [("step_ps", "0.7x"), ("d_peak_ps", "nan"),
                                        ("sigma_ps", ""), ("seed", "3.5")])
def test_garbled_plusarg_stops_the_run(model_image, tmp_path, name, value):
    result = vvp(model_image, tmp_path, plusargs({**POINT, name: value}) + ["+stream=0"])
    assert result.returncode != 0
    assert "model_code" not in result.stdout


def test_bench_refuses_an_incomplete_set(model_image, tmp_path):
    kept = {name: value for name, value in POINT.items() if name != "cubic_ps"}
    with pytest.raises(measure.MeasureError):
        model_run.run_model(model_image, tmp_path, kept)


def test_search_length_of_the_bench_follows_the_logic(model_image, tmp_path):
    run = model_run.run_model(model_image, tmp_path, QUIET)
    assert run["model_search_cycles"] == STARTUP_CYCLES + search.SEARCH_CYCLES


# ------------------------------------------------------------------------------
# Convergence against the law peak
# ------------------------------------------------------------------------------

def test_quiet_searches_end_beside_their_law_peak(model_image, tmp_path):
    runs = model_run.convergence_runs(model_image, tmp_path, QUIET)
    assert len(runs) == 4 * len(model_run.ENTROPY_SEEDS)
    assert model_run.worst_residual(runs) <= 1


def test_law_without_the_offset_fails_convergence(tmp_path):
    sources = slipped_model(tmp_path, "cubic_ps * x ** 3 + offset_ps;", "cubic_ps * x ** 3;")
    image = model_run.build_model(tmp_path, sources)
    worst = model_run.worst_residual(model_run.convergence_runs(image, tmp_path, QUIET))
    assert worst > 2


def test_peak_beyond_the_codes_fails_the_stage(model_image, tmp_path):
    with pytest.raises(measure.MeasureError):
        model_run.convergence_runs(model_image, tmp_path, {**QUIET, "step_ps": 0.3625})
