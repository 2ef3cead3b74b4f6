"""Known answers for the stress figures of the bootstrapped switches."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import sampler_stress_figures as stress  # noqa: E402

CELL_TEXT = """* test cell
.subckt sampler_boot a b en en_b vdd vss wsw=1u
xsw a gate b vss sg13_lv_nmos w={wsw} l=0.13u
xc boost bottom cap_cmim w=7u l=7u
xcharge vdd gate boost boost sg13_lv_pmos w=0.15u l=1u ; comment
xlate late en_b vdd vss sampler_inv
.ends
.subckt sampler_inv out in vdd vss
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
.subckt sampler vinp vinn topp topn s_outer s_inner vcm vdd vss
xinnerp midp topp s_inner s_inner_b vdd vss sampler_boot wsw=0.5u
.ends
"""


def record_of(columns, count=3):
    record = {"time": [index * 1e-9 for index in range(count)]}
    record.update(columns)
    return record


def test_real_cell_resolves_every_terminal():
    print("reading the switch devices of the sampler cell")
    devices = stress.switch_devices(open(stress.CELL).read())
    assert len(devices) % 4 == 0 and len(devices) >= 40
    needed = {node for _, terminals in devices for node in terminals.values()}
    assert needed - set(stress.NAMES) - {stress.GROUND} == set()


def test_small_cell_maps_ports_and_inner_nodes():
    devices = dict(stress.switch_devices(CELL_TEXT))
    assert devices["xsampler.xinnerp.xsw"] == {"drain": "xsampler.midp", "gate": "xsampler.xinnerp.gate",
                                               "source": "topp", "bulk": "0"}
    assert devices["xsampler.xinnerp.xc"] == {"plus": "xsampler.xinnerp.boost", "minus": "xsampler.xinnerp.bottom"}
    assert devices["xsampler.xinnerp.xcharge"]["drain"] == "vdd"
    assert devices["xsampler.xinnerp.xlate.xn"] == {"drain": "xsampler.xinnerp.late", "gate": "xsampler.s_inner_b",
                                                    "source": "0", "bulk": "0"}


def test_worst_pair_picked_in_either_order():
    print("gate-source of 1.5 V on one device and 1.0 V on another, both orders")
    devices = [("one", {"drain": "d1", "gate": "g1", "source": "s1", "bulk": "0"}),
               ("two", {"drain": "d2", "gate": "g2", "source": "s2", "bulk": "0"})]
    columns = {"d1": [0.0, 0.0, 0.0], "g1": [0.0, 1.5, 0.2], "s1": [0.0, 0.0, 0.0],
               "d2": [0.0, 0.0, 0.0], "g2": [0.0, 1.0, 0.0], "s2": [0.0, 0.0, 0.0]}
    worst = stress.worst_stress(record_of(columns), devices)
    assert worst["terminals"][0] == pytest.approx(1.5)
    assert worst["terminals"][1] == "one"
    assert worst["terminals"][2] in ("drain-gate", "gate-source")
    columns["g1"], columns["g2"] = columns["g2"], columns["g1"]
    worst = stress.worst_stress(record_of(columns), devices)
    assert worst["terminals"][0] == pytest.approx(1.5)
    assert worst["terminals"][1] == "two"


def test_negative_difference_counts_by_size():
    devices = [("one", {"drain": "d", "gate": "g", "source": "s", "bulk": "0"})]
    columns = {"d": [2.0, 2.0, 2.0], "g": [0.0, -0.2, 0.0], "s": [2.0, 2.0, 2.0]}
    worst = stress.worst_stress(record_of(columns), devices)
    assert worst["terminals"][0] == pytest.approx(2.2)


def test_bulk_pairs_kept_apart():
    print("a boosted gate 2.3 V above a grounded bulk, 1.2 V to its source")
    devices = [("switch", {"drain": "d", "gate": "g", "source": "s", "bulk": "0"})]
    columns = {"d": [1.1, 1.1, 1.1], "g": [2.3, 2.3, 2.3], "s": [1.1, 1.1, 1.1]}
    worst = stress.worst_stress(record_of(columns), devices)
    assert worst["terminals"][0] == pytest.approx(1.2)
    assert worst["bulk"] == (pytest.approx(2.3), "switch", "gate-bulk")


def test_missing_column_fails():
    devices = [("one", {"drain": "d", "gate": "g", "source": "s", "bulk": "0"})]
    with pytest.raises(measure.MeasureError, match="no column"):
        stress.worst_stress(record_of({"d": [0.0] * 3, "g": [0.0] * 3}), devices)


def test_cell_without_switch_fails():
    with pytest.raises(measure.MeasureError, match="defines no"):
        stress.switch_devices(".subckt sampler a b\nxa a b x y sg13_lv_nmos\n.ends\n")


def test_unknown_device_fails():
    text = CELL_TEXT.replace("xc boost bottom cap_cmim", "xc boost bottom rhigh")
    with pytest.raises(measure.MeasureError, match="no terminal list"):
        stress.switch_devices(text)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_run_record("sampler_stress.txt", stress.NAMES)


def test_garbled_record_fails(tmp_path, monkeypatch):
    row = " ".join(["0 0.5"] * len(stress.NAMES))
    (tmp_path / "sampler_stress.txt").write_text(row + "\n" + row.replace("0.5", "0.5x", 1) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_run_record("sampler_stress.txt", stress.NAMES)
