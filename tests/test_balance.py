import pytest

from tuttle.layout.balance import BalanceError, coupling_table, main, pair_table, read_capacitors

NETS = "VCC_SW VSS IFP IFN LOP LON OUTP OUTN VTAIL"


def netlist(path, lines, cell="doubler_core"):
    text = [f".subckt {cell} {NETS}", "X0 VCC_SW OUTP VSS rppd l=0.81u w=4u"] + lines + [".ends"]
    path.write_text("* extracted\n" + "\n".join(text) + "\n")
    return path


def balanced(scale=1.0, extra=()):
    lines = []
    for number, (first, second) in enumerate((("LOP", "VSS"), ("LON", "VSS"), ("IFP", "VSS"), ("IFN", "VSS"),
                                              ("ex1", "VSS"), ("ex2", "VSS"), ("e1", "VSS"), ("e2", "VSS"),
                                              ("dp", "VSS"), ("dn", "VSS"), ("t1", "VSS"), ("t2", "VSS"),
                                              ("lp", "VSS"), ("ln", "VSS"), ("OUTP", "VSS"), ("OUTN", "VSS"))):
        lines.append(f"Cw{number} {first} {second} {scale * 1e-15:g}")
    return lines + list(extra)


def test_totals_and_imbalance_of_a_known_netlist(tmp_path):
    # LOP carries 1 fF to VSS and 0.02 fF to EX1, LON only its 1 fF: (1.02 - 1) / 1.01 = 1.98 %
    path = netlist(tmp_path / "core.spice", balanced(extra=["Cx LOP ex1 0.02f"]))
    rows = {row["pair"]: row for row in pair_table(read_capacitors(path))}
    assert rows["LOP/LON"]["positive_ff"] == pytest.approx(1.02)
    assert rows["LOP/LON"]["negative_ff"] == pytest.approx(1.0)
    assert rows["LOP/LON"]["imbalance"] == pytest.approx(0.02 / 1.01)
    assert rows["EX1/EX2"]["positive_ff"] == pytest.approx(1.02)
    assert rows["OUTP/OUTN"]["imbalance"] == 0
    assert rows["LP/LN"]["imbalance"] == 0


@pytest.mark.parametrize("extra, status", [("0.0202f", 0), ("0.0203f", 1)])
def test_limit_edges(tmp_path, capsys, extra, status):
    # 1.0202 fF against 1 fF is 0.0202 / 1.0101 = 1.9998 %, and 1.0203 fF gives 2.0096 %
    lines = balanced(extra=[f"Cx IFP VSS {extra}"])
    path = netlist(tmp_path / "core.spice", lines)
    assert main([str(path)]) == status
    output = capsys.readouterr().out
    assert "worst pair imbalance" in output


@pytest.mark.parametrize("net", ["ln", "dn"])
@pytest.mark.parametrize("extra, status", [("0.0202f", 0), ("0.0203f", 1)])
def test_load_and_block_pair_limit_edges(tmp_path, net, extra, status):
    # the same edges on LN and DN: 1.0202 fF is 1.9998 % over LP or DP, 1.0203 fF is 2.0096 %
    path = netlist(tmp_path / "core.spice", balanced(extra=[f"Cx {net} VSS {extra}"]))
    assert main([str(path)]) == status


@pytest.mark.parametrize("positive, negative, other", [("lp", "ln", "VSS"), ("dp", "dn", "dm")])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_load_and_block_pair_in_either_order(tmp_path, capsys, positive, negative, other, order):
    first, second = (positive, negative)[::order]
    path = netlist(tmp_path / "core.spice", balanced(extra=[f"Cx {first} {other} 0.5f", f"Cy {second} {other} 0.1f"]))
    assert main([str(path)]) == 1
    rows = {row["pair"]: row for row in pair_table(read_capacitors(path))}
    assert rows[f"{positive.upper()}/{negative.upper()}"]["imbalance"] == pytest.approx(order * 0.4 / 1.3)
    assert capsys.readouterr().out.splitlines()[-1] == "worst pair imbalance 30.77 % against 2 %"


def test_load_couplings_are_imaged_under_both_output_swaps(tmp_path):
    path = netlist(tmp_path / "core.spice", balanced(extra=["Cx lp ex1 0.3f", "Cy ln ex2 0.3f", "Cz lp lop 0.2f"]))
    rows = {(row["swap"], row["coupling"]): row for row in coupling_table(read_capacitors(path))}
    assert rows["if", "EX1-LP"]["image"] == "EX2-LN"
    assert rows["if", "EX1-LP"]["difference_ff"] == pytest.approx(0)
    assert rows["lo", "EX1-LP"]["image"] == "EX1-LN"
    assert rows["lo", "EX1-LP"]["difference_ff"] == pytest.approx(0.3)
    assert rows["lo", "LOP-LP"]["image"] == "LN-LON"
    assert rows["lo", "LOP-LP"]["difference_ff"] == pytest.approx(0.2)


def test_block_couplings_are_imaged_under_the_if_swaps(tmp_path):
    path = netlist(tmp_path / "core.spice", balanced(extra=["Cx dp dm 0.3f", "Cy dn dm 0.1f", "Cz dp e1 0.2f"]))
    rows = {(row["swap"], row["coupling"]): row for row in coupling_table(read_capacitors(path))}
    for swap in ("if", "both"):
        assert rows[swap, "DM-DN"]["image"] == "DM-DP"
        assert rows[swap, "DM-DN"]["difference_ff"] == pytest.approx(-0.2)
        assert rows[swap, "DP-E1"]["image"] == "DN-E2"
    assert ("lo", "DM-DN") not in rows and ("lo", "DM-DP") not in rows


@pytest.mark.parametrize("first, second", [("IFP", "IFN"), ("IFN", "IFP")])
def test_worst_pair_in_either_order(tmp_path, capsys, first, second):
    path = netlist(tmp_path / "core.spice", balanced(extra=[f"Cx {first} VSS 0.5f", f"Cy {second} VSS 0.1f",
                                                            "Cz e1 VSS 0.03f"]))
    assert main([str(path)]) == 1
    # 1.5 fF against 1.1 fF is 0.4 / 1.3 = 30.77 %, above the 2.96 % of E1/E2
    assert capsys.readouterr().out.splitlines()[-1] == "worst pair imbalance 30.77 % against 2 %"


@pytest.mark.parametrize("first, second", [("0.3f", "0.1f"), ("0.1f", "0.3f")])
def test_largest_coupling_difference_comes_first(tmp_path, first, second):
    path = netlist(tmp_path / "core.spice", balanced(extra=[f"Cx LOP ex1 {first}", f"Cy LON ex1 {second}",
                                                            "Cz IFP e1 0.05f"]))
    rows = coupling_table(read_capacitors(path))
    assert {rows[0]["coupling"], rows[0]["image"]} <= {"EX1-LOP", "EX1-LON", "EX2-LON", "EX2-LOP"}
    assert abs(rows[0]["difference_ff"]) == pytest.approx(0.3)


def test_unnamed_nets_are_lumped(tmp_path):
    path = netlist(tmp_path / "core.spice", balanced(extra=["Ca OUTP net_14_6_34_2 0.1f", "Cb OUTN net_20_34_2 0.1f"]))
    couplings = read_capacitors(path)
    assert couplings[("(unnamed)", "OUTP")] == pytest.approx(1e-16)
    assert couplings[("(unnamed)", "OUTN")] == pytest.approx(1e-16)


# errors

def test_missing_netlist_is_error(tmp_path, capsys):
    with pytest.raises(BalanceError, match="no such netlist"):
        read_capacitors(tmp_path / "absent.spice")
    assert main([str(tmp_path / "absent.spice")]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error:" in captured.err


@pytest.mark.parametrize("line, message", [("Cx LOP VSS", "two nets and a value"),
                                           ("Cx LOP VSS 1.2q", "is not a capacitance"),
                                           ("Cx LOP VSS -1f", "negative")])
def test_garbled_capacitor_is_error(tmp_path, line, message):
    path = netlist(tmp_path / "core.spice", balanced(extra=[line]))
    with pytest.raises(BalanceError, match=message):
        read_capacitors(path)


def test_other_cell_is_error(tmp_path):
    path = netlist(tmp_path / "core.spice", balanced(), cell="nokit_cell")
    with pytest.raises(BalanceError, match="no subcircuit doubler_core"):
        read_capacitors(path)


def test_missing_net_is_error(tmp_path):
    lines = [line for line in balanced() if " t2 " not in line]
    path = netlist(tmp_path / "core.spice", lines)
    with pytest.raises(BalanceError, match="T2 of pair T1/T2"):
        pair_table(read_capacitors(path))


def test_missing_load_net_is_error(tmp_path):
    lines = [line for line in balanced() if " ln " not in line]
    path = netlist(tmp_path / "core.spice", lines)
    with pytest.raises(BalanceError, match="LN of pair LP/LN"):
        pair_table(read_capacitors(path))


def test_missing_block_net_is_error(tmp_path):
    lines = [line for line in balanced() if " dn " not in line]
    path = netlist(tmp_path / "core.spice", lines)
    with pytest.raises(BalanceError, match="DN of pair DP/DN"):
        pair_table(read_capacitors(path))


def test_binary_file_is_error(tmp_path):
    path = tmp_path / "core.spice"
    path.write_bytes(b"\x00\xff\xfe" * 50)
    with pytest.raises(BalanceError):
        read_capacitors(path)
