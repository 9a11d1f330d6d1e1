# ------------------------------------------------------------
# test_vce.py  Collector-emitter voltage extractor tests
# ------------------------------------------------------------
import numpy as np
import pytest

from measure.common import MeasureError
from measure.vce import measure, read_raw

PAIR = "q.xdut.xcore.xqm1_0.qnpn13g2"
FOLLOWER = "q.xdut.xbuf.xqp0.qnpn13g2"
TAIL_A = "n.xdut.xcore.xmt1_0.nsg13_hv_nmos"
TAIL_B = "n.xdut.xcore.xmt2_0.nsg13_hv_nmos"


def write_raw(path, vectors, plot="Operating Point"):
    """An ngspice ASCII raw file; saved device quantities are named v(@dev[par]) as ngspice does."""
    names = list(vectors)
    points = len(next(iter(vectors.values())))
    lines = ["Title: * test", "Date: today", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.9e}")
        lines += [f"\t{vectors[name][point]:.9e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def record(vce_pair, vce_follower, margins, vbe=0.85):
    """Junction voltages that give the wanted vce = vbe - vbc, and tails with vds - vdss = margin."""
    vectors = {}
    for device, vce in ((PAIR, vce_pair), (FOLLOWER, vce_follower)):
        vce = np.atleast_1d(vce)
        vectors[f"@{device}[vbe]"] = np.full(vce.size, vbe)
        vectors[f"@{device}[vbc]"] = vbe - vce
    for device, margin in zip((TAIL_A, TAIL_B), margins):
        margin = np.atleast_1d(margin)
        vectors[f"@{device}[vds]"] = 0.5 + margin
        vectors[f"@{device}[vdss]"] = np.full(margin.size, 0.5)
    return vectors


def fill(folder, quiescent, swing):
    for code in range(8):
        write_raw(folder / f"op_code{code}.raw", quiescent(code))
    for code in (0, 7):
        write_raw(folder / f"tran_code{code}.raw", swing(code), plot="Transient Analysis")


def test_known_values(case_dir):
    fill(case_dir, lambda code: record(1.0 + 0.01 * code, 1.2, (0.30, 0.25)),
         lambda code: record(np.array([0.9, 1.46, 1.1]), np.array([1.2, 1.33, 1.0]),
                                   (np.array([0.2, 0.1, 0.25]), np.full(3, 0.3))))
    figures = dict(measure(case_dir))
    assert figures["vce_max_v"] == pytest.approx(1.46, abs=1e-6)
    assert figures["vce_max_quiescent_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vce_min_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["tail_margin_v"] == pytest.approx(0.1, abs=1e-6)
    assert figures["vce_max_swing_0_v"] == pytest.approx(1.46, abs=1e-6)


@pytest.mark.parametrize("order", [(1.52, 1.10), (1.10, 1.52)])
def test_worst_device_in_either_order(case_dir, order):
    fill(case_dir, lambda code: record(order[0] if code == 3 else 1.0, order[1] if code == 5 else 1.0, (0.3, 0.3)),
         lambda code: record(1.0, 1.0, (0.3, 0.3)))
    figures = dict(measure(case_dir))
    assert figures["vce_max_v"] == pytest.approx(1.52, abs=1e-6)
    assert figures["vce_max_quiescent_v"] == pytest.approx(1.52, abs=1e-6)


def test_sign_of_vce(case_dir):
    # vbc above vbe is a saturated device, so vce is negative and must not read as large
    fill(case_dir, lambda code: record(-0.2 if code == 0 else 1.0, 1.0, (0.3, 0.3)),
         lambda code: record(1.0, 1.0, (0.3, 0.3)))
    figures = dict(measure(case_dir))
    assert figures["vce_min_v"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["vce_max_v"] == pytest.approx(1.0, abs=1e-6)


def test_missing_record_fails(case_dir):
    fill(case_dir, lambda code: record(1.0, 1.0, (0.3, 0.3)), lambda code: record(1.0, 1.0, (0.3, 0.3)))
    (case_dir / "tran_code7.raw").unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure(case_dir)


def test_missing_quantity_fails(case_dir):
    vectors = record(1.0, 1.0, (0.3, 0.3))
    del vectors[f"@{PAIR}[vbc]"]
    fill(case_dir, lambda code: vectors, lambda code: record(1.0, 1.0, (0.3, 0.3)))
    with pytest.raises(MeasureError, match="lacks vbe or vbc"):
        measure(case_dir)


def test_no_devices_fails(case_dir):
    write_raw(case_dir / "op.raw", {"v(outp)": np.array([0.8])})
    with pytest.raises(MeasureError, match="no npn13G2"):
        from measure.vce import device_figures
        device_figures(read_raw(case_dir / "op.raw"), "op.raw")


def test_garbled_file_fails(case_dir):
    fill(case_dir, lambda code: record(1.0, 1.0, (0.3, 0.3)), lambda code: record(1.0, 1.0, (0.3, 0.3)))
    path = case_dir / "op_code2.raw"
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(MeasureError):
        measure(case_dir)


def test_truncated_file_fails(case_dir):
    fill(case_dir, lambda code: record(1.0, 1.0, (0.3, 0.3)), lambda code: record(1.0, 1.0, (0.3, 0.3)))
    path = case_dir / "op_code4.raw"
    path.write_text("\n".join(path.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(MeasureError, match="numbers"):
        measure(case_dir)


def test_table_of_every_device(case_dir):
    fill(case_dir, lambda code: record(1.0 + 0.01 * code, 1.2, (0.3, 0.3)),
         lambda code: record(np.array([0.7, 1.3]), np.array([1.1, 1.25]), (np.full(2, 0.3), np.full(2, 0.3))))
    measure(case_dir)
    rows = {line.split()[0]: line.split()[1:] for line in (case_dir / "vce_table.txt").read_text().splitlines()[1:]}
    assert [float(value) for value in rows[PAIR]] == pytest.approx([0.7, 1.3])
    assert [float(value) for value in rows[FOLLOWER]] == pytest.approx([1.1, 1.25])


def test_tail_named_source_first_keeps_its_margin(case_dir):
    def swapped(code):
        vectors = record(1.0, 1.2, (0.30, 0.25))
        vectors[f"@{TAIL_B}[vds]"] = -vectors[f"@{TAIL_B}[vds]"]
        return vectors
    fill(case_dir, swapped, lambda code: record(1.0, 1.2, (0.30, 0.25)))
    assert dict(measure(case_dir))["tail_margin_v"] == pytest.approx(0.25, abs=1e-6)
