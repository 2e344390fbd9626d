import pytest

from quiet_sampler import pending


def test_project_rows_agree_with_the_build():
    assert pending.check() == []


def test_a_missing_row_is_reported(tmp_path):
    path = tmp_path / "pending"
    path.write_text("\n".join(line for line in pending.PENDING.read_text().splitlines() if "unbuilt:cell:clock_gen" not in line))
    assert pending.check(path) == ["unbuilt:cell:clock_gen is not built and not listed"]


def test_a_built_part_that_stays_listed_is_reported(tmp_path):
    path = tmp_path / "pending"
    path.write_text(pending.PENDING.read_text() + "unbuilt:cell:miller_ota  listed although it is built\n")
    assert pending.check(path) == ["unbuilt:cell:miller_ota is listed but built or met"]


def test_a_bench_that_lands_clears_its_rows(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(pending.CONFIG.read_text() + '\n[[bench]]\nname = "psrr"\ndeck = "benches/psrr.sp"\ncell = ["sample_hold"]\n'
                      '\n[[cell]]\nname = "sample_hold"\n')
    problems = pending.check(config=config)
    assert "unbuilt:case:psrr_clocked is listed but built or met" in problems
    assert "unbuilt:row:psrr is listed but built or met" in problems
    assert "unbuilt:cell:sample_hold is listed but built or met" in problems


@pytest.mark.parametrize("text, message", [
    ("unbuilt:cell:clock_gen\n", "reason"),
    ("unbuilt:cell:clock_gen  not built\n", "reason"),
    ("unbuilt:cell:clock_gen  not built yet\nunbuilt:cell:clock_gen  not built yet\n", "twice"),
])
def test_garbled_rows_fail(tmp_path, text, message):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(pending.PendingError, match=message):
        pending.check(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="no such file"):
        pending.check(tmp_path / "absent")
