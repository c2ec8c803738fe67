# ------------------------------------------------------------------
# test_netlist.py   leaf parameters and drawable device sizes
# ------------------------------------------------------------------

import pytest

from plaquant import netlist

SYM = '''v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname cs_w=@cs_w csh_w=@csh_w"
template="name=x1 cs_w=4 csh_w=6"
}
'''

CELL = """** sch_path: xschem/bank.sch
.subckt bank a b vss
XC1 a x sky130_fd_pr__cap_mim_m3_1 W=cs_w L=cs_w MF=1 m=1
XC2 x vss sky130_fd_pr__cap_mim_m3_1 W={csh_w} L=2 MF=1 m=1
.ends
"""


def test_symbol_params_in_order_without_name():
    assert netlist.symbol_params(SYM) == [("cs_w", "4"), ("csh_w", "6")]


def test_symbol_without_template_has_no_params():
    assert netlist.symbol_params("v {xschem}\nK {type=subcircuit}\n") == []


def test_add_params_appends_to_the_cells_line_only():
    text = CELL + ".subckt other a\n.ends\n"
    out = netlist.add_params(text, "bank", [("cs_w", "4"), ("csh_w", "6")])
    assert ".subckt bank a b vss cs_w=4 csh_w=6\n" in out
    assert ".subckt other a\n" in out


def test_add_params_without_the_cell_fails():
    with pytest.raises(netlist.NetlistError, match="no .subckt nosuch"):
        netlist.add_params(CELL, "nosuch", [("a", "1")])


def test_number_scales():
    assert netlist.number("2") == 2.0
    assert netlist.number("2.5u") == pytest.approx(2.5e-6)
    assert netlist.number("10f") == pytest.approx(1e-14)
    assert netlist.number("1meg") == pytest.approx(1e6)
    assert netlist.number("cs_w") is None


def test_evaluate_arithmetic_of_params():
    assert netlist.evaluate("{2*cs_w+1}", {"cs_w": 4.0}) == pytest.approx(9.0)
    assert netlist.evaluate("'cs_w/2'", {"cs_w": 5.0}) == pytest.approx(2.5)
    with pytest.raises(netlist.NetlistError, match="names nosuch"):
        netlist.evaluate("nosuch*2", {})
    with pytest.raises(netlist.NetlistError, match="can't"):
        netlist.evaluate("sqrt(4)", {})


def test_drawable_mims_pass_at_defaults():
    cell = netlist.add_params(CELL, "bank", [("cs_w", "4"), ("csh_w", "6")])
    assert netlist.check_mims([cell]) == []


def test_mim_below_the_kits_minimum_is_refused_at_its_default():
    cell = netlist.add_params(CELL, "bank", [("cs_w", "1"), ("csh_w", "6")])
    found = netlist.check_mims([cell])
    assert len(found) == 2 and all("XC1" in line and "1 um" in line for line in found)


def test_an_instance_override_below_the_minimum_is_refused():
    cell = netlist.add_params(CELL, "bank", [("cs_w", "4"), ("csh_w", "6")])
    top = ".subckt macro a b vss\nx1 a b vss bank cs_w=4\nx2 a b vss bank csh_w=1.5\n.ends\n"
    found = netlist.check_mims([cell, top])
    assert found == ["XC2 in bank: W = 1.5 um, outside the kit's drawable 2 to 30 um"]


def test_oversized_and_metre_sizes():
    big = ".subckt c a b\nXC a b sky130_fd_pr__cap_mim_m3_1 W=31 L=2 MF=1\n.ends\n"
    assert netlist.check_mims([big]) == ["XC in c: W = 31 um, outside the kit's drawable 2 to 30 um"]
    metres = ".subckt c a b\nXC a b sky130_fd_pr__cap_mim_m3_1 W=2e-6 L=2e-6 MF=1\n.ends\n"
    assert len(netlist.check_mims([metres])) == 2  # 2e-6 is read as um: far below 2 um
    thin = ".subckt c a b\nXC a b sky130_fd_pr__cap_mim_m3_1 W=2 L=0.01 MF=1\n.ends\n"
    assert netlist.check_mims([thin]) == ["XC in c: L = 0.01 um, outside the kit's drawable 2 to 30 um"]


def test_mim_without_size_or_with_unknown_param_fails():
    bare = ".subckt c a b\nXC a b sky130_fd_pr__cap_mim_m3_1 MF=1\n.ends\n"
    with pytest.raises(netlist.NetlistError, match="needs W and L"):
        netlist.check_mims([bare])
    unknown = ".subckt c a b\nXC a b sky130_fd_pr__cap_mim_m3_1 W=wu L=2 MF=1\n.ends\n"
    with pytest.raises(netlist.NetlistError, match="names wu"):
        netlist.check_mims([unknown])


def test_continuation_lines_are_read():
    text = ".subckt c a b\nXC a b sky130_fd_pr__cap_mim_m3_1\n+ W=1 L=2 MF=1\n.ends\n"
    assert netlist.check_mims([text]) == ["XC in c: W = 1 um, outside the kit's drawable 2 to 30 um"]


def test_main_fails_on_a_missing_netlist(tmp_path, capsys):
    assert netlist.main(["mim", str(tmp_path / "absent.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err


FILTER = ".subckt filter a b vss rw=1.41\nXR a b vss sky130_fd_pr__res_high_po W=rw L=3.26 mult=1 m=1\n.ends\n"


def test_kit_res_widths_pass_and_others_are_refused():
    assert netlist.odd_widths(netlist.res_widths([FILTER])) == []
    top = ".subckt macro a b vss\nx1 a b vss filter\nx2 a b vss filter rw=1\n.ends\n"
    assert netlist.odd_widths(netlist.res_widths([FILTER, top])) == [
        "XR in filter: W = 1 um, not one of the kit's res_high_po widths (0.35, 0.69, 1.41, 2.85, 5.73 um)"]
    near = ".subckt r a b vss\nXR a b vss sky130_fd_pr__res_high_po W=1.4 L=2\n.ends\n"
    assert len(netlist.odd_widths(netlist.res_widths([near]))) == 1
    bare = ".subckt r a b vss\nXR a b vss sky130_fd_pr__res_high_po L=2\n.ends\n"
    with pytest.raises(netlist.NetlistError, match="needs W"):
        netlist.res_widths([bare])


def test_main_refuses_an_odd_res_width(tmp_path, capsys):
    cell = tmp_path / "bank.spice"
    cell.write_text(netlist.add_params(CELL, "bank", [("cs_w", "4"), ("csh_w", "6")]))
    odd = tmp_path / "filter.spice"
    odd.write_text(FILTER.replace("rw=1.41", "rw=1"))
    assert netlist.main(["mim", str(cell), str(odd)]) == 1
    assert "W = 1 um, not one of the kit's" in capsys.readouterr().err
    odd.write_text(FILTER)
    assert netlist.main(["mim", str(cell), str(odd)]) == 0


def test_figures_print_the_extreme_sides(tmp_path, capsys):
    cell = tmp_path / "bank.spice"
    cell.write_text(netlist.add_params(CELL, "bank", [("cs_w", "4"), ("csh_w", "6")]) + FILTER)
    top = tmp_path / "top.spice"
    top.write_text(".subckt macro a b vss\nx1 a b vss bank cs_w=3\nx2 a b vss bank csh_w=12.5\n.ends\n")
    assert netlist.main(["figures", str(cell), str(top)]) == 0
    out = capsys.readouterr().out
    assert "smallest_mim_um = 2\n" in out       # XC2's L
    assert "largest_mim_um = 12.5\n" in out
    assert "undrawable_mims = 0\n" in out
    assert "odd_res_widths = 0\n" in out


def test_figures_count_an_undrawable_mim_and_an_odd_width(tmp_path, capsys):
    cell = tmp_path / "bank.spice"
    cell.write_text(netlist.add_params(CELL, "bank", [("cs_w", "1.5"), ("csh_w", "6")]) + FILTER.replace("rw=1.41", "rw=1"))
    assert netlist.main(["figures", str(cell)]) == 0
    out = capsys.readouterr().out
    assert "smallest_mim_um = 1.5\n" in out and "undrawable_mims = 2\n" in out
    assert "res_widths = 1\n" in out and "odd_res_widths = 1\n" in out


def test_figures_without_any_mim_fail(tmp_path, capsys):
    plain = tmp_path / "plain.spice"
    plain.write_text(".subckt inv a y vdd vss\n.ends\n")
    assert netlist.main(["figures", str(plain)]) == 1
    assert "nothing to judge" in capsys.readouterr().err
