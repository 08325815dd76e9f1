import subprocess
import tempfile
from pathlib import Path

import pytest

KEEPOUT = Path(__file__).resolve().parents[2] / "block" / "keepout.tcl"

# one column from 10.00 to 12.20 um, in nm
COLUMN = "{{10000 12200}}"


def tcl(body):
    # tclsh reading a script from stdin goes on after an error, so the script is a file
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "case.tcl"
        script.write_text(f"source {KEEPOUT}\nputs [{body}]\n")
        run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    return run.returncode, run.stdout.strip(), run.stderr


def clear(left, right, columns=COLUMN, margin=300):
    code, out, err = tcl(f"amvel_keepout::clear {left} {right} {columns} {margin}")
    assert code == 0, err
    return out == "1"


def test_left_of_column():
    assert clear(2000, 9700)
    assert not clear(2000, 9710)


def test_right_of_column():
    assert clear(12500, 20000)
    assert not clear(12490, 20000)


def test_over_column():
    assert not clear(9000, 13000)
    assert not clear(10500, 11000)


def test_each_column_counts_in_both_orders():
    near_second = "{{10000 12200} {47800 50000}}"
    swapped = "{{47800 50000} {10000 12200}}"
    assert not clear(40000, 47510, near_second)
    assert not clear(40000, 47510, swapped)
    assert clear(40000, 47500, swapped)


def test_columns_half_a_pitch_apart_from_the_centre():
    code, out, err = tcl("amvel_keepout::columns 20160 170880 13600 75600 2200")
    assert code == 0, err
    assert out == "{32660 34860} {70460 72660} {108260 110460} {146060 148260}"


def test_next_clear_steps_past_a_column():
    code, out, err = tcl(f"amvel_keepout::next_clear 0 9700 0 480 100000 {COLUMN} 300")
    assert code == 0, err
    assert out == "0"
    # a 9.80 um cell does not fit before the column, so it goes to the first site 0.30 um past it
    code, out, err = tcl(f"amvel_keepout::next_clear 0 9800 0 480 100000 {COLUMN} 300")
    assert code == 0, err
    assert out == "12960"


def test_next_clear_with_no_room_fails():
    code, out, err = tcl(f"amvel_keepout::next_clear 0 9800 0 480 20000 {COLUMN} 300")
    assert code != 0
    assert "no clear place" in err


@pytest.mark.parametrize("body", [
    "amvel_keepout::clear 9.7 2000 {{10000 12200}} 300",
    "amvel_keepout::clear 2000 9700 {{10000 twelve}} 300",
    "amvel_keepout::clear 2000 9700",
    "amvel_keepout::next_clear 37160.5 11520 20160 480 170880 {} 300",
])
def test_garbled_input_fails(body):
    code, out, err = tcl(body)
    assert code != 0


# the floorplan's case: core and AmvelCoreDbl rows from 20.16 um, the first interface cell
# 17.0 um into the core, 0.48 um sites; 17000 / 480 = 35.42, so the cell goes to site 36
CORE_LEFT = 20160
SITE = 480
CORE_COLUMNS = "{{32660 34860} {70460 72660} {108260 110460} {146060 148260}}"


def next_clear(start, width=11520):
    code, out, err = tcl(f"amvel_keepout::next_clear {start} {width} {CORE_LEFT} {SITE} 170880 {CORE_COLUMNS} 300")
    assert code == 0, err
    return int(out)


def test_next_clear_start_on_the_grid_stays():
    assert next_clear(CORE_LEFT + 36 * SITE) == 37440


def test_next_clear_start_one_dbu_past_the_grid_goes_to_the_next_site():
    assert next_clear(37441) == 37920


def test_next_clear_start_one_dbu_short_of_the_grid_goes_up_one_dbu():
    assert next_clear(37439) == 37440


def test_next_clear_floorplan_start():
    assert next_clear(CORE_LEFT + 17000) == CORE_LEFT + 17280


def test_strap_columns_of_the_grid():
    code, out, err = tcl("amvel_keepout::strap_columns 20160 170880 1000")
    assert code == 0, err
    assert out == CORE_COLUMNS[1:-1]


def test_dbu_rounds():
    code, out, err = tcl("list [amvel_keepout::dbu 0.30 1000] [amvel_keepout::dbu 0.2999 1000] [amvel_keepout::dbu 7.56 2000]")
    assert code == 0, err
    assert out == "300 300 15120"


# amvel_lsconv_1 (11.52 um wide) and its X bar on Metal2 from 8.40 to 8.60 um, 3.08 to 4.48 um
LSCONV_WIDTH = 11520
X_BAR = "{8400 3080 8600 4480}"


def test_placed_n_and_fn():
    code, out, err = tcl(f"list [amvel_keepout::placed {X_BAR} R0 37440 49140 {LSCONV_WIDTH}]"
                         f" [amvel_keepout::placed {X_BAR} MY 37440 49140 {LSCONV_WIDTH}]")
    assert code == 0, err
    # FN: 37440 + 11520 - 8600 and 37440 + 11520 - 8400
    assert out == "{45840 52220 46040 53620} {40360 52220 40560 53620}"


@pytest.mark.parametrize("orient", ["R90", "MX", "FN"])
def test_placed_other_orientation_fails(orient):
    code, out, err = tcl(f"amvel_keepout::placed {X_BAR} {orient} 0 0 {LSCONV_WIDTH}")
    assert code != 0
    assert "is not R0 or MY" in err


# the cell from 37440 to 48960 at y 49140, its X and A bars in FN, and a
# VDD Via1 pad of pdngen (1.84 um by 0.29 um) at its middle rail, y = 49140 + 3780
FN_CELL = "{u_fn 37440 49140 48960 56700 {{X Metal2 40360 52220 40560 53620} {A Metal2 47640 52220 47840 53620}}}"


def intrusions(left, right, cells=FN_CELL, bottom=52775, top=53065):
    code, out, err = tcl(f"amvel_keepout::intrusions {{{{vdd {{Metal1 Metal2}} {left} {bottom} {right} {top}}}}} {{{cells}}} 300")
    assert code == 0, err
    return out


def test_pad_over_x_in_fn_is_caught_and_named():
    assert intrusions(39540, 41380) == "{vdd u_fn X}"


def test_pad_at_the_keep_out_edge():
    # the cell's left edge at 37440 keeps 300 from a pad that ends at 37140, not from one at 37141
    assert intrusions(35300, 37140) == ""
    assert intrusions(35301, 37141) == "{vdd u_fn {}}"


def test_pad_on_another_layer_names_no_pin():
    code, out, err = tcl(f"amvel_keepout::intrusions {{{{vdd TopMetal1 39540 52775 41380 53065}}}} {{{FN_CELL}}} 300")
    assert code == 0, err
    assert out == "{vdd u_fn {}}"


def test_pad_above_the_cell_is_not_an_intrusion():
    assert intrusions(39540, 41380, bottom=56700, top=56990) == ""
    assert intrusions(39540, 41380, bottom=56699, top=56990) == "{vdd u_fn {}}"


def test_each_cell_counts_in_both_orders():
    other = "{u_far 100000 49140 111520 56700 {}}"
    assert intrusions(39540, 41380, f"{FN_CELL} {other}") == "{vdd u_fn X}"
    assert intrusions(39540, 41380, f"{other} {FN_CELL}") == "{vdd u_fn X}"


@pytest.mark.parametrize("body", [
    "amvel_keepout::intrusions {{vdd Metal2 39540 52775 41380 top}} {{u 37440 49140 48960 56700 {}}} 300",
    "amvel_keepout::intrusions {{vdd Metal2 39540 52775 41380 53065}} {{u 37440 49140 48960 56700 {{X Metal2 1 2 3}}}} 300",
    "amvel_keepout::placed {8400 3080 8600} R0 0 0 11520",
])
def test_garbled_shapes_fail(body):
    code, out, err = tcl(body)
    assert code != 0
