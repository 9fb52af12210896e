import pytest

from canard import CanardError
from canard.check import balance
from canard.cli import main


def bank(tmp_path, dp_ff=8.0, dn_ff=8.0, xp_ff=9.0, xn_ff=9.0, extra=""):
    """An extracted bank's capacitors: comparator 3's dp, dn, xp and xn as given, the others alike; dp half to
    vss and half to the tail node, the other nets to vss."""
    lines = [".subckt cmp_bank clk vdd vss"]
    for k in range(balance.COMPARATORS):
        dp, dn, xp, xn = (dp_ff, dn_ff, xp_ff, xn_ff) if k == 3 else (8.0, 8.0, 9.0, 9.0)
        lines += [f"C{k}a dp_{k} vss {dp / 2:.6f}f", f"C{k}b dp_{k} tail_{k} {dp / 2 * 1e-15:.6e}",
                  f"C{k}c dn_{k} vss {dn:.6f}f", f"C{k}d xp_{k} vss {xp:.6f}f", f"C{k}e xn_{k} vss {xn:.6f}f",
                  f"C{k}f tail_{k} vss 1f"]
    path = tmp_path / "cmp_bank.spice"
    path.write_text("\n".join(lines) + "\n" + extra + ".ends\n")
    return path


def test_a_capacitor_counts_on_both_of_its_nets(tmp_path):
    found = balance.totals(bank(tmp_path))
    assert found["tail_0"] == pytest.approx(5e-15)
    assert found["dp_0"] == pytest.approx(8e-15) and found["dn_0"] == pytest.approx(8e-15)


@pytest.mark.parametrize("dp_ff, dn_ff, over", [(8.079, 8.0, False), (8.081, 8.0, True), (8.0, 8.079, False),
                                                (8.0, 8.081, True)])
def test_dp_and_dn_just_past_one_percent_in_either_order(tmp_path, dp_ff, dn_ff, over):
    rows = {row[0]: row for row in balance.check(bank(tmp_path, dp_ff=dp_ff, dn_ff=dn_ff))}
    assert rows["dp_3"][-1] is (not over)
    assert all(row[-1] for name, row in rows.items() if name != "dp_3")


@pytest.mark.parametrize("xp_ff, xn_ff, over", [(9.089, 9.0, False), (9.091, 9.0, True), (9.0, 9.089, False),
                                                (9.0, 9.091, True)])
def test_xp_and_xn_just_past_one_percent_in_either_order(tmp_path, xp_ff, xn_ff, over):
    rows = {row[0]: row for row in balance.check(bank(tmp_path, xp_ff=xp_ff, xn_ff=xn_ff))}
    assert rows["xp_3"][-1] is (not over)


def test_cli_fails_on_a_pair_over_the_bound_and_names_it(tmp_path, capsys):
    assert main(["balance", "--netlist", str(bank(tmp_path, dp_ff=8.2))]) == 1
    assert "dp_3 8.200 fF, dn_3 8.000 fF, 2.50 % over 1 %" in capsys.readouterr().out
    assert main(["balance", "--netlist", str(bank(tmp_path))]) == 0


def test_missing_garbled_or_incomplete_netlist_fails(tmp_path):
    with pytest.raises(CanardError, match="No such file"):
        balance.check(tmp_path / "none.spice")
    with pytest.raises(CanardError, match="cannot read the capacitance 'big'"):
        balance.check(bank(tmp_path, extra="C9 dp_0 vss big\n"))
    with pytest.raises(CanardError, match="two nets and a value"):
        balance.check(bank(tmp_path, extra="C9 dp_0 vss\n"))
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cmp_bank clk vdd vss\nM1 a b c d sg13_lv_nmos\n.ends\n")
    with pytest.raises(CanardError, match="no capacitor"):
        balance.check(empty)
    short = tmp_path / "short.spice"
    short.write_text(bank(tmp_path).read_text().replace("C4e xn_4 vss 9.000000f\n", ""))
    with pytest.raises(CanardError, match="no capacitance on xn_4"):
        balance.check(short)
    assert main(["balance", "--netlist", str(tmp_path / "none.spice")]) == 2
