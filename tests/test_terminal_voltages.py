import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import terminal_voltages as tv  # noqa: E402


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


LISTING = """
   212 : n.xcore.xsw.nsg13_lv_nmos xcore.a xcore.g 0 0 xcore.xsw:sg13g2_lv_nmos_psp w= 1e-06
   339 : n.xcore.xp.nsg13_lv_pmos xcore.a xcore.g vdd vdd xcore.xp:sg13g2_lv_pmos_psp w= 1e-06
   340 : .model xcore.xp:sg13g2_lv_pmos_psp psp103va type=-1
"""


def test_listing_gives_each_mos_with_its_nodes():
    assert tv.mos_devices(LISTING) == [
        ("n.xcore.xsw.nsg13_lv_nmos", "xcore.a", "xcore.g", "0", "0"),
        ("n.xcore.xp.nsg13_lv_pmos", "xcore.a", "xcore.g", "vdd", "vdd"),
    ]


def test_listing_without_mos_is_refused():
    with pytest.raises(tv.RawError):
        tv.mos_devices("   1 : title\n   2 : vdd vdd 0 1.2\n")


def test_worst_pair_and_points_over_the_limit(tmp_path):
    # Drain at 1.7 V for two of four points against a grounded source; gate at 0.5 V
    raw = tmp_path / "run.raw"
    write_raw(raw, ["time", "xcore.a", "xcore.g", "vdd"],
              [(0, 0.0, 0.5, 1.2), (1e-9, 1.7, 0.5, 1.2), (2e-9, 1.65, 0.5, 1.2), (3e-9, 0.2, 0.5, 1.2)])
    waveforms = tv.read_raw(raw)
    results = tv.terminal_pairs(tv.mos_devices(LISTING), waveforms)
    name, worst, pair, over = results[0]
    assert name == "n.xcore.xsw.nsg13_lv_nmos"
    assert worst == pytest.approx(1.7)
    assert pair in ("Vds", "Vdb")
    assert over == 2
    # The PMOS sees at most 1.2 V (drain at 0 V against its source at VDD)
    assert results[1][1] == pytest.approx(1.2)
    assert results[1][3] == 0


@pytest.mark.parametrize("first, second", [(1.9, 0.3), (0.3, 1.9)])
def test_worst_device_comes_first_in_either_order(tmp_path, first, second):
    listing = ("   1 : n.x1.nsg13_lv_nmos a 0 0 0 m w=1\n"
               "   2 : n.x2.nsg13_lv_nmos b 0 0 0 m w=1\n")
    raw = tmp_path / "run.raw"
    write_raw(raw, ["time", "a", "b"], [(0, first, second)])
    results = tv.terminal_pairs(tv.mos_devices(listing), tv.read_raw(raw))
    assert results[0][1] == pytest.approx(1.9)
    assert results[0][0] == ("n.x1.nsg13_lv_nmos" if first > second else "n.x2.nsg13_lv_nmos")


def test_missing_raw_is_refused(tmp_path):
    with pytest.raises(tv.RawError, match="missing"):
        tv.read_raw(tmp_path / "none.raw")


def test_truncated_raw_is_refused(tmp_path):
    raw = tmp_path / "run.raw"
    write_raw(raw, ["time", "a"], [(0, 1.0), (1e-9, 1.1)], points=3)
    with pytest.raises(tv.RawError, match="bytes"):
        tv.read_raw(raw)


def test_unsaved_node_is_refused(tmp_path):
    raw = tmp_path / "run.raw"
    write_raw(raw, ["time", "xcore.a"], [(0, 1.0)])
    with pytest.raises(tv.RawError, match="not saved"):
        tv.terminal_pairs(tv.mos_devices(LISTING), tv.read_raw(raw))
