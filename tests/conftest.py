import shutil

import pytest

from quiet_sampler import simulated, sizing, spec, tables


@pytest.fixture(scope="session")
def loaded():
    cache = {}

    def table(device, process="tt", temp=27):
        key = (device, process, temp)
        if key not in cache:
            cache[key] = tables.load(device, process, temp)
        return cache[key]

    return table


@pytest.fixture
def copied(tmp_path):
    source = tables.path_of("nmos", "tt", 27)
    if not source.exists():
        pytest.fail(f"{source}: no table; run `make tables` first")
    target = tmp_path / source.name
    shutil.copy(source, target)
    return target


# ONE SIZING FOR THE WHOLE SESSION

@pytest.fixture(scope="session")
def models():
    return sizing.load_models()


@pytest.fixture(scope="session")
def design(models, tmp_path_factory):
    """The default specification sized in the Rz style, with the engine's ngspice steps."""
    simulation = simulated.Simulation(tmp_path_factory.mktemp("sizing"))
    return sizing.size(spec.load(), models, style="rz", simulation=simulation)
