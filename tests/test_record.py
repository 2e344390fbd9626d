import pickle
from pathlib import Path
from types import SimpleNamespace

import pytest

from quiet_sampler import record, sizing, spec

SPEC = spec.DEFAULT_SPEC


def table(name, checksum):
    return SimpleNamespace(path=Path("build/tables/ci") / name, meta={"sha256": checksum})


MODELS = {"tt": SimpleNamespace(nmos=table("nmos_tt_27.npz", "aa"), pmos=table("pmos_tt_27.npz", "bb"),
                                narrow=table("nmos_narrow_tt_27.npz", "cc"))}


def sized():
    step = sizing.steps.Step("noise budget", "ss_hot_bcs", "sampled_noise", {"cs_pf": 2.1})
    return sizing.Result(spec.load(SPEC), sizing.Sizes(cs=2.1e-12), [step], {"tt": {"gain_db": 71.5}}, 4)


@pytest.fixture
def written(tmp_path):
    result = sized()
    path = record.write(tmp_path / "run.pickle", {"rz": result}, {"buffer": "buffer style: current_ua: 837"},
                        record.inputs(SPEC, MODELS))
    return path, result


def rewritten(path, **changes):
    stored = pickle.loads(path.read_bytes())
    stored.update(changes)
    path.write_bytes(pickle.dumps(stored))


def test_a_record_reads_back_the_result_it_was_given(written):
    path, result = written
    assert record.read(path, SPEC, MODELS) == result


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match="absent.pickle: no such sizing record"):
        record.read(tmp_path / "absent.pickle", SPEC, MODELS)


@pytest.mark.parametrize("cut", [0, 10, -5])
def test_a_truncated_record_fails_as_garbled(written, cut):
    path, _ = written
    body = path.read_bytes()
    path.write_bytes(body[:cut] if cut else b"not a pickle")
    with pytest.raises(record.RecordError, match="garbled sizing record"):
        record.read(path, SPEC, MODELS)


def test_a_pickle_of_something_else_fails_as_garbled(tmp_path):
    path = tmp_path / "run.pickle"
    path.write_bytes(pickle.dumps(["rz", 1]))
    with pytest.raises(record.RecordError, match="garbled sizing record"):
        record.read(path, SPEC, MODELS)


def test_garbled_results_inside_a_fresh_record_fail(written):
    path, _ = written
    rewritten(path, results=b"\x80\x04garbage")
    with pytest.raises(record.RecordError, match="garbled sizing record"):
        record.read(path, SPEC, MODELS)


def test_a_record_of_other_sources_is_stale(written):
    path, _ = written
    rewritten(path, source="0" * 64)
    with pytest.raises(record.RecordError, match="stale, sized by other sources"):
        record.read(path, SPEC, MODELS)


def test_a_record_of_another_specification_is_stale(written, tmp_path):
    path, _ = written
    edited = tmp_path / "spec.toml"
    edited.write_text(SPEC.read_text().replace('max = "800 uA"', 'max = "700 uA"'))
    with pytest.raises(record.RecordError, match="stale, sized from another text of .*spec.toml"):
        record.read(path, edited, MODELS)


def test_a_record_of_other_tables_is_stale(written):
    path, _ = written
    rebuilt = dict(MODELS, tt=SimpleNamespace(**dict(vars(MODELS["tt"]), pmos=table("pmos_tt_27.npz", "dd"))))
    with pytest.raises(record.RecordError, match="stale, sized from other device tables"):
        record.read(path, SPEC, rebuilt)


def test_a_refused_style_is_named_with_its_refusal(written):
    path, _ = written
    with pytest.raises(record.RecordError, match="the buffer style was refused: buffer style: current_ua: 837"):
        record.read(path, SPEC, MODELS, style="buffer")


def test_a_missing_specification_fails(written, tmp_path):
    path, _ = written
    with pytest.raises(record.RecordError, match="no such specification file"):
        record.read(path, tmp_path / "absent.toml", MODELS)
