import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tuttle import vce
from tuttle.vce import Device, VceError, device_peaks, devices, largest_vbc, largest_vce, read_netlist, read_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "vce"
LIMIT = 1.5


def write_raw(path, times, voltages, binary=False, currents=None):
    currents = currents or {}
    names = ["time", *voltages, *currents]
    table = np.column_stack([times, *voltages.values(), *currents.values()])
    header = [
        "Title: vce test data",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(times)}",
        "Variables:",
        "\t0\ttime\ttime",
        *(f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(voltages, 1)),
        *(f"\t{index}\ti({name})\tcurrent" for index, name in enumerate(currents, len(voltages) + 1)),
    ]
    if binary:
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
        return
    rows = []
    for point, row in enumerate(table):
        rows.append(f" {point}\t{row[0]:.15e}")
        rows += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(header) + "\nValues:\n" + "\n".join(rows) + "\n\n")


def pulse(times, peak, at):
    """A triangle of 4 ns half width that peaks at `at`."""
    return peak * np.clip(1 - np.abs(times - at) / 4e-9, 0, None)


TIMES = np.arange(0, 21) * 1e-9


def pair_data(folder, first, second, binary=False):
    """Data for pair.sp: XQA (ca to ea) peaks at first, XQB (cb to ground) at second."""
    path = folder / "pair.raw"

    # a current named like a net, which must not be read as its voltage
    write_raw(path, TIMES, {
        "ca": 0.25 + pulse(TIMES, first, 5e-9),
        "ea": np.full_like(TIMES, 0.25),
        "cb": pulse(TIMES, second, 12e-9),
    }, binary, currents={"ca": np.full_like(TIMES, 5.0)})
    return path


def run_cli(capsys, *arguments):
    status = vce.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return status, output.out, output.err


def figure(out):
    found = re.findall(r"(?m)^vce_max_v = (\S+)$", out)
    assert len(found) == 1, out
    return float(found[0])


def assert_refused(status, out, err, *words):
    assert status == 2
    assert out == ""
    assert "=" not in err
    for word in words:
        assert word in err


# netlist

def test_hierarchy_is_flattened_to_ngspice_node_names():
    found = devices((CASES / "hierarchy.sp").read_text())
    assert found == [
        Device("xtop.xp1.xqa", 12.0, 1.0, "n2", "xtop.xp1.mid"),
        Device("xtop.xp1.xqb", 6.0, 2.0, "xtop.xp1.mid", "xtop.c"),
        Device("xtop.xp1.xqc", 6.0, 1.0, "vcc", "xtop.xp1.mid"),
        Device("xq0", 1.0, 1.0, "n1", "0"),
    ]


def test_a_named_top_cell_keeps_its_port_names():
    found = devices((CASES / "hierarchy.sp").read_text(), top="Stage")
    assert [(device.name, device.collector, device.emitter) for device in found] == [
        ("xp1.xqa", "b", "xp1.mid"),
        ("xp1.xqb", "xp1.mid", "c"),
        ("xp1.xqc", "vcc", "xp1.mid"),
    ]


def test_an_extracted_cell_spells_the_model_in_lower_case():
    found = devices((CASES / "extracted.spice").read_text(), top="core")
    assert found == [
        Device("x7", 1.0, 1.0, "vss", "vss"),
        Device("xq3", 1.0, 2.0, "outp", "ex1"),
    ]


def test_the_core_bench_lists_its_reference_and_every_core_device():
    text, read = read_netlist(ROOT / "benches" / "core_tran.sp")
    assert (ROOT / "cells" / "doubler_core.spice").resolve() in read
    found = {device.name: device for device in devices(text)}
    core = {f"xdut.xq{index}" for index in range(1, 9)} | {f"xdut.xqd{index}" for index in range(1, 5)}
    assert set(found) == core | {"xdut.xpd1", "xdut.xpd2", "xqref", "xqo1", "xqo2"}
    assert found["xqref"] == Device("xqref", 1.0, 4.0, "vtail", "tref")
    assert found["xdut.xq3"] == Device("xdut.xq3", 2.0, 1.0, "xdut.lp", "xdut.ex1")
    assert found["xdut.xq7"] == Device("xdut.xq7", 1.0, 4.0, "xdut.e1", "xdut.t1")
    assert found["xqo1"] == Device("xqo1", 1.0, 4.0, "vcf", "ep")
    assert found["xqo2"] == Device("xqo2", 1.0, 4.0, "vcf", "en")


def test_the_core_bench_writes_every_net_that_the_checker_reads():
    deck = (ROOT / "benches" / "core_tran.sp").read_text()
    written = re.findall(r"(?m)^write vce\.raw (.*)$", deck)
    assert len(written) == 1
    nets = {re.fullmatch(r"v\((.*)\)", word)[1] for word in written[0].split()}
    needed = {net for device in devices(read_netlist(ROOT / "benches" / "core_tran.sp")[0])
              for net in (device.collector, device.emitter)} - {"0"}
    assert needed <= nets


def test_a_netlist_without_npn13g2_is_refused():
    with pytest.raises(VceError, match="no npn13G2"):
        devices((CASES / "no_npn.sp").read_text())


def test_a_cell_netlist_without_top_level_asks_for_the_top_cell():
    with pytest.raises(VceError, match="name the top cell"):
        devices((CASES / "extracted.spice").read_text())


def test_an_undefined_cell_is_refused_rather_than_skipped():
    with pytest.raises(VceError, match="xdut instantiates doubler_core"):
        devices((CASES / "missing_cell.sp").read_text())


@pytest.mark.parametrize("value, multiplier", [("2", 2), ("2.0", 2), ("1e1", 10), ("{4}", 4), ("0.5k", 500)])
def test_multipliers_are_read_as_spice_numbers(value, multiplier):
    assert devices(f"t\nXQ1 c b e 0 npn13G2 m={value}\n")[0].multiplier == multiplier


@pytest.mark.parametrize("text, message", [
    ("t\nXQ1 c b e npn13G2\n", "has 3 pins"),
    ("t\nXQ1 c b e 0 npn13G2 m=two\n", "m of xq1 is 'two'"),
    ("t\nXQ1 c b e 0 npn13G2 nx=0\n", "not a positive number"),
    ("t\n.subckt a p\nXQ1 p b e 0 npn13G2\n", "has no .ends"),
    ("t\n.subckt a p\n.subckt b q\n.ends\n.ends\n", "nested"),
    ("t\n.subckt a p\nX1 p a\n.ends\nX0 n a\n", "inside itself"),
    ("t\n.subckt a p q\n.ends\nX0 n a\n", "has 1 nodes"),
    ("t\n.subckt a p\n.ends\n.subckt A p\n.ends\n", "defined twice"),
    ("t\n+ XQ1 c b e 0 npn13G2\n", "continuation line"),
])
def test_a_garbled_netlist_is_refused(text, message):
    with pytest.raises(VceError, match=re.escape(message)):
        devices(text)


def test_a_missing_include_is_refused(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("t\n.include cells.spice\nXQ1 c b e 0 npn13G2\n")
    with pytest.raises(VceError, match="cells.spice: cannot be read"):
        read_netlist(deck)


# data

@pytest.mark.parametrize("binary", [False, True])
def test_raw_files_are_read_in_both_forms(tmp_path, binary):
    path = pair_data(tmp_path, 1.0, 0.5, binary)
    times, voltages = read_raw(path)
    assert times == pytest.approx(TIMES, rel=1e-15)
    assert set(voltages) == {"ca", "ea", "cb"}
    assert voltages["ca"][5] == pytest.approx(1.25, abs=1e-15)
    assert voltages["ca"][0] == pytest.approx(0.25, abs=1e-15)


def garble_binary(path):
    path.write_bytes(path.read_bytes()[:-3])


def garble_length(path):
    path.write_bytes(path.read_bytes() + bytes(8 * 4))


def garble_value(path):
    path.write_text(path.read_text().replace("\t2.500000000000000e-01", "\t0.2x", 1))


def garble_nan(path):
    path.write_text(path.read_text().replace("\t2.500000000000000e-01", "\tnan", 1))


def garble_order(path):
    path.write_text(path.read_text().replace("3.000000000000000e-09", "1.000000000000000e-09", 1))


def garble_header(path):
    path.write_text(path.read_text().replace("Values:", "Numbers:"))


def garble_count(path):
    path.write_text(path.read_text().replace("No. Points: 21", "No. Points: 22"))


def garble_time(path):
    path.write_text(path.read_text().replace("\t0\ttime\ttime", "\t0\tfrequency\tfrequency"))


def garble_numbering(path):
    path.write_text(path.read_text().replace("\n 4\t", "\n 3\t", 1))


@pytest.mark.parametrize("garble, binary, message", [
    (garble_binary, True, "bytes of data"),
    (garble_length, True, "bytes of data"),
    (garble_value, False, "not a number"),
    (garble_nan, False, "is nan"),
    (garble_order, False, "time does not increase"),
    (garble_header, False, "not an ngspice raw file"),
    (garble_count, False, "values, 5 variables at 22 points"),
    (garble_time, False, "not time"),
    (garble_numbering, False, "point 4 is numbered '3'"),
])
def test_garbled_data_prints_no_figure(tmp_path, capsys, garble, binary, message):
    path = pair_data(tmp_path, 1.0, 0.5, binary)
    garble(path)
    assert_refused(*run_cli(capsys, CASES / "pair.sp", path), message)


def test_complex_data_is_refused(tmp_path):
    path = pair_data(tmp_path, 1.0, 0.5)
    path.write_text(path.read_text().replace("Flags: real", "Flags: complex"))
    with pytest.raises(VceError, match="only real data"):
        read_raw(path)


def test_a_missing_data_file_is_refused(tmp_path, capsys):
    assert_refused(*run_cli(capsys, CASES / "pair.sp", tmp_path / "none.raw"), "cannot be read")


def test_a_device_whose_net_is_missing_names_device_and_net(tmp_path, capsys):
    path = tmp_path / "pair.raw"
    write_raw(path, TIMES, {"ca": np.ones_like(TIMES), "cb": np.ones_like(TIMES)})
    assert_refused(*run_cli(capsys, CASES / "pair.sp", path), "xdut.xqa", "emitter net ea")


def test_a_netlist_without_npn13g2_prints_no_figure(tmp_path, capsys):
    path = pair_data(tmp_path, 1.0, 0.5)
    assert_refused(*run_cli(capsys, CASES / "no_npn.sp", path), "no npn13G2")


# peaks

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("first, second, name", [(1.2, 1.4, "b"), (1.4, 1.2, "a")])
def test_the_larger_of_two_unequal_devices_wins_in_either_order(order, first, second, name):
    pair = [Device("a", 1.0, 1.0, "ca", "0"), Device("b", 1.0, 1.0, "cb", "0")][::order]
    voltages = {"ca": pulse(TIMES, first, 5e-9), "cb": pulse(TIMES, second, 12e-9)}
    peak = largest_vce(pair, TIMES, voltages)
    assert peak.device.name == name
    assert peak.vce == pytest.approx(max(first, second), abs=1e-12)
    assert peak.time == pytest.approx(5e-9 if name == "a" else 12e-9, abs=1e-18)


def test_of_two_equal_devices_the_first_listed_wins():
    voltages = {"ca": pulse(TIMES, 1.3, 5e-9), "cb": pulse(TIMES, 1.3, 5e-9)}
    for names in (("a", "b"), ("b", "a")):
        pair = [Device(name, 1.0, 1.0, f"c{name}", "0") for name in names]
        assert largest_vce(pair, TIMES, voltages).device.name == names[0]


def test_each_device_keeps_its_own_peak_and_time():
    pair = [Device("a", 1.0, 1.0, "ca", "ea"), Device("b", 1.0, 1.0, "ea", "ca")]
    voltages = {"ca": pulse(TIMES, 1.0, 5e-9), "ea": pulse(TIMES, 0.7, 12e-9)}
    peaks = device_peaks(pair, TIMES, voltages)
    assert [(peak.vce, peak.time) for peak in peaks] == [
        pytest.approx((1.0, 5e-9)), pytest.approx((0.7, 12e-9))]


def test_vce_is_collector_minus_emitter_not_its_magnitude():
    voltages = {"c": np.full_like(TIMES, 0.5), "e": pulse(TIMES, 2.0, 5e-9)}
    peak = largest_vce([Device("q", 1.0, 1.0, "c", "e")], TIMES, voltages)
    assert peak.vce == pytest.approx(0.5)
    assert peak.time == 0.0


def test_data_without_time_points_is_refused():
    with pytest.raises(VceError, match="no time points"):
        largest_vce([Device("q", 1.0, 1.0, "c", "0")], [], {"c": []})


def test_data_of_the_wrong_length_is_refused():
    with pytest.raises(VceError, match="20 values against 21 time points"):
        largest_vce([Device("q", 1.0, 1.0, "c", "0")], TIMES, {"c": np.ones(20)})


# command line

@pytest.mark.parametrize("peak, status, verdict", [
    (1.499, 0, "pass"), (1.5, 0, "pass"), (1.501, 1, "fail")])
def test_the_limit_holds_at_its_value_and_fails_just_past_it(tmp_path, capsys, peak, status, verdict):
    path = pair_data(tmp_path, peak, 0.5)
    found, out, err = run_cli(capsys, CASES / "pair.sp", path, "--limit", LIMIT)
    assert found == status
    assert err == ""
    assert figure(out) == pytest.approx(peak, abs=1e-12)
    assert out.splitlines()[-1].startswith(f"{verdict}: ")


def test_the_cli_lists_every_device_then_the_figure(tmp_path, capsys):
    path = pair_data(tmp_path, 1.2, 1.3, binary=True)
    status, out, err = run_cli(capsys, CASES / "pair.sp", path)
    assert status == 0
    assert err == ""
    lines = out.splitlines()
    assert re.fullmatch(r"xdut\.xqa  m 1  nx 1  c ca  e ea  vce 1\.200000 V at 5e-09 s", lines[0])
    assert re.fullmatch(r"xdut\.xqb  m 2  nx 2  c cb  e 0  vce 1\.300000 V at 1\.2e-08 s", lines[1])
    assert lines[2] == "largest vce on xdut.xqb at 1.2e-08 s"
    assert lines[3] == "vce_max_v = 1.3"
    assert len(lines) == 4
    assert sum("=" in line for line in lines) == 1


@pytest.mark.parametrize("arguments, message", [
    (["--limit", "nan"], "not a finite number"),
    (["only_a_netlist.sp"], "give a netlist and a data file"),
])
def test_incomplete_arguments_are_refused(capsys, arguments, message):
    assert_refused(*run_cli(capsys, *arguments), message)


# post step

def post_run(folder, first=1.1, second=0.9, include="cells.spice"):
    cells = (CASES / "pair.sp").read_text().split("\n", 1)[1].split("XDUT")[0]
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(f"* run at tt\n.include {include}\nXDUT ca cb ea pair\n.end\n")
    pair_data(folder, first, second, binary=True).rename(folder / vce.DATA_FILE)


def post_environment(monkeypatch, folder, netlist=True, directory=True):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    if netlist:
        monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    if directory:
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))


def test_the_post_step_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    post_run(tmp_path)
    post_environment(monkeypatch, tmp_path)
    status, out, err = run_cli(capsys)
    assert status == 0
    assert err == ""
    assert figure(out) == pytest.approx(1.1, abs=1e-12)
    assert "largest vce on xdut.xqa at 5e-09 s" in out.splitlines()


@pytest.mark.parametrize("netlist, directory, message", [
    (False, True, "SIGNOFF_NETLIST is not set"),
    (True, False, "SIGNOFF_DIR is not set"),
])
def test_the_post_step_needs_its_environment(tmp_path, monkeypatch, capsys, netlist, directory, message):
    post_run(tmp_path)
    post_environment(monkeypatch, tmp_path, netlist, directory)
    assert_refused(*run_cli(capsys), message)


def test_the_post_step_refuses_a_missing_run_netlist(tmp_path, monkeypatch, capsys):
    post_run(tmp_path)
    post_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert_refused(*run_cli(capsys), "none.spice: no such netlist")


def test_the_post_step_refuses_a_deck_without_the_run_netlist(tmp_path, monkeypatch, capsys):
    post_run(tmp_path, include="other.spice")
    (tmp_path / "other.spice").write_text((tmp_path / "cells.spice").read_text())
    post_environment(monkeypatch, tmp_path)
    assert_refused(*run_cli(capsys), "does not include")


def test_the_post_step_refuses_a_run_without_data(tmp_path, monkeypatch, capsys):
    post_run(tmp_path)
    (tmp_path / vce.DATA_FILE).unlink()
    post_environment(monkeypatch, tmp_path)
    assert_refused(*run_cli(capsys), "vce.raw: cannot be read")


# hand calculation

DIVIDER_VCE = 1.4
DIVIDER_TIME = 1e-3


def test_a_resistor_divider_gives_the_vce_worked_by_hand(tmp_path, capsys):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert kit.is_file(), f"no kit start-up file at {kit}"
    assert shutil.which("ngspice"), "ngspice is not on the path"
    shutil.copy(kit, tmp_path / ".spiceinit")
    shutil.copy(CASES / "divider.sp", tmp_path / "divider.sp")

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?im)^\s*error", done.stdout + done.stderr), done.stdout + done.stderr

    status, out, err = run_cli(capsys, tmp_path / "divider.sp", tmp_path / "vce.raw", "--limit", LIMIT)
    assert status == 0, err
    assert figure(out) == pytest.approx(DIVIDER_VCE, abs=1e-6)
    assert re.match(r"xcell\.xq  m 2  nx 2  c xcell\.c  e xcell\.e  vce 1\.40000\d V at 0\.001 s$", out.splitlines()[0])
    peak = largest_vce(devices((CASES / "divider.sp").read_text()), *read_raw(tmp_path / "vce.raw"))
    assert peak.time == pytest.approx(DIVIDER_TIME, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_the_larger_forward_vbc_of_two_devices_wins_in_either_order(order):
    voltages = {"b": np.full_like(TIMES, 2.5), "c1": np.full_like(TIMES, 2.3),
                "c2": 2.5 - pulse(TIMES, 0.35, 7e-9), "e": np.zeros_like(TIMES)}
    pair = [Device("q1", 1.0, 1.0, "c1", "e", "b"), Device("q2", 1.0, 1.0, "c2", "e", "b")][::order]
    peak = largest_vbc(pair, TIMES, voltages)
    assert peak.device.name == "q2"
    assert peak.vce == pytest.approx(0.35, abs=1e-12)
    assert peak.time == pytest.approx(7e-9, abs=1e-18)


def test_vbc_needs_the_base_net():
    voltages = {"c": np.full_like(TIMES, 2.0), "e": np.zeros_like(TIMES)}
    with pytest.raises(VceError, match="q: no base net"):
        largest_vbc([Device("q", 1.0, 1.0, "c", "e")], TIMES, voltages)


def test_devices_read_the_base_net():
    text = "base nets\nX1 c1 b1 e1 0 npn13G2 Nx=1\n"
    (device,) = devices(text)
    assert (device.collector, device.base, device.emitter) == ("c1", "b1", "e1")
