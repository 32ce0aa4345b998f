import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def uneven_time():
    """Strictly rising time points with steps scattered over half to one and a half of `step`."""

    def make(stop, step, seed=1):
        rng = np.random.default_rng(seed)
        steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step) + 10)
        time = np.concatenate(([0.0], np.cumsum(steps)))
        time = time[time < stop]
        return np.append(time, stop)

    return make


@pytest.fixture
def script():
    """A module of scripts/ by name, loaded without running its main."""

    def load(name):
        path = Path(__file__).resolve().parents[1] / "scripts" / f"{name}.py"
        spec = importlib.util.spec_from_file_location(name, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module

    return load
