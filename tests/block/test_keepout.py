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
