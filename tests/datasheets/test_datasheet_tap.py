# ==============================================================================
# test_datasheet_tap.py  Tap page contact counts
# ==============================================================================

import os
from pathlib import Path

import pytest

from dapper.datasheets import DatasheetError, tap

REPOSITORY = Path(__file__).resolve().parents[2]
KIT_MAG = Path(os.environ.get("PDK_ROOT", "/nokit"), tap.KIT_MAG.format(cell="sky130_fd_sc_hd__tapvpwrvgnd_1"))


def test_tap_contacts_of_the_drawn_tap_and_the_kit_tap():
    assert tap.tap_contacts(REPOSITORY / "mag" / "dapper_tap_1.mag") == (4, 2)
    assert tap.tap_contacts(KIT_MAG) == (2, 1)


def test_tap_contacts_refuse_an_area_of_several_cuts(tmp_path):
    path = tmp_path / "tap.mag"
    path.write_text("magic\n<< nsubdiffcont >>\nrect 29 354 63 388\nrect 29 422 97 456\n<< end >>\n")
    with pytest.raises(DatasheetError, match="68 by 34 units is not one cut"):
        tap.tap_contacts(path)


def test_tap_contacts_garbled_rect_fails(tmp_path):
    path = tmp_path / "tap.mag"
    path.write_text("magic\n<< psubdiffcont >>\nrect 29 88 x 122\n<< end >>\n")
    with pytest.raises(DatasheetError, match="cannot read"):
        tap.tap_contacts(path)


def test_tap_contacts_count_only_contact_layers(tmp_path):
    path = tmp_path / "tap.mag"
    path.write_text("magic\n<< psubdiff >>\nrect 29 64 155 88\n<< psubdiffcont >>\nrect 29 88 63 122\n"
                    "<< nsubdiffcont >>\nrect 29 354 63 388\nrect 121 354 155 388\n<< locali >>\nrect 0 0 34 34\n")

    assert tap.tap_contacts(path) == (2, 1)
