import pytest

from benches import cm_table
from benches.noise_sweeps import CM_DELTAS, CM_OFFSETS


def figures(skip=(), idle=()):
    found = {}
    for band in (0, 1):
        for index, _ in enumerate(CM_OFFSETS):
            for step, _ in enumerate(CM_DELTAS):
                name = f"cm_b{band}_o{index}_d{step}"
                if name in skip:
                    continue
                found[f"{name}_fcm_ratio"] = str(2.0 + 0.1 * step - 0.3 * band)
                if name not in idle:
                    found[f"{name}_f0_ghz"] = "8.1"
                    found[f"{name}_kcg_mhz_per_v"] = str(-700 - step)
    return found


def test_rows_keep_band_offset_and_capacitance_in_order():
    rows = cm_table.rows("log", figures())
    assert len(rows) == 2 * len(CM_OFFSETS) * len(CM_DELTAS)
    assert rows[0] == f"0,0,{CM_DELTAS[0] * 1e15:.0f},2.0000,8.1,-700"
    assert rows[-1].startswith(f"1,{CM_OFFSETS[-1] * 1e3:.0f},{CM_DELTAS[-1] * 1e15:.0f},2.1000,")


def test_a_point_that_does_not_run_says_so():
    rows = cm_table.rows("log", figures(idle={"cm_b1_o0_d2"}))
    assert [row for row in rows if row.endswith("not running")] == [
        f"1,0,0,{2.0 + 0.2 - 0.3:.4f},,not running"]


def test_a_missing_ratio_fails():
    with pytest.raises(SystemExit, match="cm_b0_o1_d3_fcm_ratio"):
        cm_table.rows("log", figures(skip={"cm_b0_o1_d3"}))
