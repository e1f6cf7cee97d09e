"""Circuit copies of the pedestal budget."""

import pytest

from energy import pedestal_budget


def circuits(tmp_path, comparators=1):
    source = tmp_path / "source"
    source.mkdir()
    (source / "channel.spice").write_text(
        ".subckt channel vdd vss in q\n" + "Xcmp vdd vss in q comparator\n" * comparators + ".ends\n")
    (source / "rectifier.spice").write_text(
        "XMflip_ina fd fd m vdd sg13_hv_pmos w=8u l=10u $ 1:1\n"
        "XMsa1 sa rep m vss sg13_hv_nmos w=2u l=10u\n")
    (source / "sum_mirror.spice").write_text("XMin_a1a x s m vss sg13_hv_nmos w=2u l=10u\n")
    for name in pedestal_budget.MOS_FILES:
        if not (source / name).exists():
            (source / name).write_text("")
    return source


def test_only_the_kept_group_keeps_its_mismatch(tmp_path):
    folder = tmp_path / "copy"
    folder.mkdir()
    pedestal_budget.prepare(circuits(tmp_path), folder, "rectifier.spice", r"flip")
    rectifier = (folder / "circuits" / "rectifier.spice").read_text().splitlines()
    assert "mm_ok" not in rectifier[0] and rectifier[0].endswith("$ 1:1")
    assert "mm_ok=0" in rectifier[1]
    assert "mm_ok=0" in (folder / "circuits" / "sum_mirror.spice").read_text()
    assert "Rq q vdd 1" in (folder / "circuits" / "channel.spice").read_text()


def test_every_device_keeps_its_mismatch(tmp_path):
    folder = tmp_path / "copy"
    folder.mkdir()
    pedestal_budget.prepare(circuits(tmp_path), folder, None, None)
    assert "mm_ok" not in (folder / "circuits" / "rectifier.spice").read_text()


@pytest.mark.parametrize("count", [0, 2])
def test_comparator_not_found_once_fails(tmp_path, count):
    folder = tmp_path / "copy"
    folder.mkdir()
    with pytest.raises(SystemExit):
        pedestal_budget.prepare(circuits(tmp_path, count), folder, None, None)
