"""The sized results of one run of `quiet-sampler size`, kept with what they were sized from."""

import hashlib
import pickle
from pathlib import Path

from .sizing import Result

FORMAT = 1
PACKAGE = Path(__file__).resolve().parent
KEYS = {"format", "spec", "source", "tables", "refused", "results"}


class RecordError(ValueError):
    pass


def source_digest(package=PACKAGE):
    """A checksum of every Python source of the package."""
    hasher = hashlib.sha256()
    for path in sorted(package.rglob("*.py")):
        body = path.read_bytes()
        hasher.update(f"{path.relative_to(package).as_posix()} {len(body)}\n".encode())
        hasher.update(body)
    return hasher.hexdigest()


def table_digests(models):
    """The checksum that each table stores, by its folder and file name."""
    found = {}
    for model in models.values():
        for table in (model.nmos, model.pmos, model.narrow):
            if table is not None:
                found[f"{table.path.parent.name}/{table.path.name}"] = table.meta["sha256"]
    return dict(sorted(found.items()))


def inputs(spec_path, models):
    """What a sizing starts from: the specification's text and the digests of the sources and tables."""
    return {"spec": Path(spec_path).read_text(), "source": source_digest(), "tables": table_digests(models)}


def write(path, results, refused, started):
    """Every sized style with the refusals and the inputs that the sizing started from."""
    record = dict(started, format=FORMAT, refused=dict(refused), results=pickle.dumps(results))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".part")
    partial.write_bytes(pickle.dumps(record))
    partial.replace(path)
    return path


def _unpickled(path, body):
    # a garbled pickle can raise almost any exception, so every one is taken as garbled
    try:
        return pickle.loads(body)
    except Exception as error:
        raise RecordError(f"{path}: garbled sizing record ({type(error).__name__}: {error})") from None


def read(path, spec_path, models, style="rz"):
    """The Result of one style, or RecordError when the record is missing, garbled or stale."""
    path = Path(path)
    try:
        body = path.read_bytes()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such sizing record") from None
    record = _unpickled(path, body)
    if not isinstance(record, dict) or set(record) != KEYS or record["format"] != FORMAT:
        raise RecordError(f"{path}: garbled sizing record (not format {FORMAT})")

    # the sizing is checked against its inputs before its own classes are unpickled
    try:
        text = Path(spec_path).read_text()
    except FileNotFoundError:
        raise RecordError(f"{spec_path}: no such specification file") from None
    if record["spec"] != text:
        raise RecordError(f"{path}: stale, sized from another text of {spec_path}")
    if record["source"] != source_digest():
        raise RecordError(f"{path}: stale, sized by other sources of quiet_sampler")
    if record["tables"] != table_digests(models):
        raise RecordError(f"{path}: stale, sized from other device tables than the ones loaded")

    if style in record["refused"]:
        raise RecordError(f"{path}: the {style} style was refused: {record['refused'][style]}")
    results = _unpickled(path, record["results"])
    if not isinstance(results, dict) or not isinstance(results.get(style), Result):
        raise RecordError(f"{path}: garbled sizing record (no {style} result)")
    return results[style]
