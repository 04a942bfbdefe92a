from pathlib import Path

import pytest

from zipfa import restore

CASES = Path(__file__).parent / "cases"
TYPICAL = restore.Point("tt", 25.0, 1.2)


def result(stall=0.5, switching=0.6, restored=0.0, precharged=1.2):
    return restore.Result(TYPICAL, stall, switching, restored, precharged)


# limits

@pytest.mark.parametrize("margin_mv, passes", [(49.9, False), (50.1, True)])
def test_margin_just_past_its_limit(margin_mv, passes):
    found = result(stall=0.5, switching=0.5 + margin_mv / 1000).failures()
    assert (found == []) == passes
    if not passes:
        assert "less than 50 mV" in found[0]


@pytest.mark.parametrize("restored, passes", [(0.121, False), (0.119, True)])
def test_restored_level_within_its_band(restored, passes):
    assert (result(restored=restored).failures() == []) == passes


@pytest.mark.parametrize("precharged, passes", [(1.079, False), (1.081, True)])
def test_precharged_level_within_its_band(precharged, passes):
    assert (result(precharged=precharged).failures() == []) == passes


def test_points_cover_every_corner_and_both_supplies():
    names = [point.name for point in restore.points()]
    assert names == ["tt_1p00V_25C", "tt_1p20V_25C", "ss_1p00V_125C", "ss_1p08V_125C", "ss_1p20V_125C",
                     "ff_1p00V_m40C", "ff_1p20V_m40C", "ff_1p32V_m40C"]


# raw files

def test_switching_point_by_hand():
    # v(out) passes 0.6 V between 1.1659 V at 0.6 V and 0.3383 V at 0.7 V: 0.6 + 0.1 * 0.5659 / 0.8276
    waves = restore.read(CASES / "restore_sweep.txt")
    assert restore.switching_point(waves, 1.2, "case") == pytest.approx(0.668376, abs=1e-5)


@pytest.mark.parametrize("name, message", [
    ("restore_sweep_garbled.txt", "not a number"),
    ("restore_sweep_cut.txt", "cut short or garbled"),
    ("restore_none.txt", "cannot read raw file"),
])
def test_bad_raw_file_fails(name, message):
    with pytest.raises(restore.RestoreError, match=message):
        restore.read(CASES / name)


def test_inverter_that_never_switches_fails():
    waves = restore.read(CASES / "restore_sweep.txt")
    with pytest.raises(restore.RestoreError, match="does not fall through"):
        restore.switching_point(waves, 2.6, "case")


def test_run_that_ends_early_fails():
    waves = {"time": restore.np.array([0.0, 1e-9]), "v(s_n)": restore.np.array([1.2, 0.0])}
    with pytest.raises(restore.RestoreError, match="before 4.99 ns"):
        restore.sample(waves, "v(s_n)", 4.99, "case")


# netlists of the bench

def test_stall_netlist_holds_the_keeper_on():
    text = restore.NETLIST.read_text()
    stalled = restore.devices(restore.stall_netlist(text))
    assert restore.RESTORE not in stalled
    assert stalled[restore.KEEPER].split()[1:3] == ["S_N", "VSS"]
    assert len(stalled) == len(restore.devices(text)) - 1


def test_missing_keeper_fails():
    text = "\n".join(line for line in restore.NETLIST.read_text().splitlines()
                     if not line.startswith(restore.KEEPER + " "))
    with pytest.raises(restore.RestoreError, match=f"no device {restore.KEEPER}"):
        restore.stall_netlist(text)


def test_inverter_on_other_nodes_fails():
    text = restore.NETLIST.read_text().replace("XP8 sb S_N", "XP8 sb CO")
    with pytest.raises(restore.RestoreError, match="not on the S_N inverter"):
        restore.inverter_lines(text)
