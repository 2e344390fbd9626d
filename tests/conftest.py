import shutil

import pytest

from quiet_sampler import record, sizing, spec, tables
from quiet_sampler.design import ROOT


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


# THE SIZING OF MAKE TEST

RECORD = ROOT / "build" / "designs" / "sample_hold_5msps.pickle"


@pytest.fixture(scope="session")
def models():
    return sizing.load_models()


@pytest.fixture(scope="session")
def design(models):
    """The default specification in the Rz style, with its ngspice steps, as `make test` sized it."""
    try:
        return record.read(RECORD, spec.DEFAULT_SPEC, models, style="rz")
    except record.RecordError as error:
        pytest.fail(f"{error}; run `make test`, which sizes the block into it")
