import math

import pytest

import noise_post
from measure import MeasureError


def totals(tmp_path, lines):
    path = tmp_path / "noise_totals.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def bench_lines(mirror=60e-6, source=40e-6):
    total = math.sqrt(2 * mirror ** 2 + source ** 2 + 25e-6 ** 2)
    return [
        f"inoise_total = {total:.10e}",
        f"inoise_total.m.xdut.xapf.xmirror1_out.msky130_fd_pr__nfet_01v8 = {mirror:.10e}",
        f"inoise_total.m.xdut.xapf.xmirror1_out.msky130_fd_pr__nfet_01v8.1overf = {mirror / 2:.10e}",
        f"inoise_total.m.xdut.xapf.xmirror1_diode.msky130_fd_pr__nfet_01v8 = {mirror:.10e}",
        f"inoise_total.m.xdut.xapf.xsource1z.msky130_fd_pr__pfet_01v8 = {source:.10e}",
        f"inoise_total.m.xdut.xapf.xsource1z.msky130_fd_pr__pfet_01v8.id = {source:.10e}",
        f"inoise_total_r.xdut.xapf.xdegen1.rbody = {20e-6:.10e}",
        f"inoise_total_r.xdut.xapf.xdegen1.rbody_thermal = {20e-6:.10e}",
        f"inoise_total_r.xdut.xapf.xdegen1.rhead = {15e-6:.10e}",
        f"inoise_total_rsignal = {1e-6:.10e}",
        f"onoise_total = {total:.10e}",
    ]


def test_devices_are_summed_by_instance_and_parts_left_out(tmp_path):
    total, devices = noise_post.read_totals(totals(tmp_path, bench_lines()))
    assert devices["xdut.xapf.xmirror1_out"] == pytest.approx(60e-6)
    assert devices["xdut.xapf.xsource1z"] == pytest.approx(40e-6)
    assert devices["xdut.xapf.xdegen1"] == pytest.approx(25e-6)
    assert devices["rsignal"] == pytest.approx(1e-6)
    assert total == pytest.approx(math.sqrt(2 * 60e-6 ** 2 + 40e-6 ** 2 + 25e-6 ** 2))


@pytest.mark.parametrize("mirror, source", [(60e-6, 40e-6), (40e-6, 60e-6)])
def test_largest_first_in_both_orders(tmp_path, mirror, source):
    _, devices = noise_post.read_totals(totals(tmp_path, bench_lines(mirror, source)))
    ranked = noise_post.largest(devices, 3)
    assert [value for _, value in ranked] == sorted([value for _, value in ranked], reverse=True)
    expected = "xdut.xapf.xsource1z" if source > mirror else "xdut.xapf.xmirror1_out"
    assert ranked[0][0] in (expected, "xdut.xapf.xmirror1_diode")
    assert ranked[0][1] == pytest.approx(max(mirror, source))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        noise_post.read_totals(tmp_path / "noise_totals.txt")


def test_garbled_line_fails(tmp_path):
    lines = bench_lines()
    lines[3] = "inoise_total.m.xdut.xapf.xmirror1_diode.msky130_fd_pr__nfet_01v8 = 6.0e-0x5"
    with pytest.raises(MeasureError, match="not a number"):
        noise_post.read_totals(totals(tmp_path, lines))


def test_foreign_line_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a noise total"):
        noise_post.read_totals(totals(tmp_path, bench_lines() + ["Error: no such vector"]))


def test_no_total_fails(tmp_path):
    with pytest.raises(MeasureError, match="no inoise_total"):
        noise_post.read_totals(totals(tmp_path, bench_lines()[1:]))
