import pathlib

import pytest

from pallet_pixel.analysis import kit
from pallet_pixel.analysis.kit import KitError

CASES = pathlib.Path(__file__).parent / "cases" / "pixel_hand" / "kit"


@pytest.fixture(scope="module")
def small():
    return kit.Library(CASES / "lib.spice", "tt")


# the small library of tests/cases/pixel_hand/kit

def test_parameters_with_suffixes_expressions_and_continuations(small):
    assert small.value("plate_dw") == pytest.approx(0.15e-6)
    assert small.value("edge") == pytest.approx(2.0)
    assert small.value("plate_cj") == pytest.approx(1.35e-15)


def test_random_terms_read_as_their_nominal_zero(small):
    assert small.value("plate_ca") == pytest.approx(2e-15)


def test_a_later_assignment_replaces_an_earlier_one(small):
    assert small.value("later") == 3


def test_subckt_parameters_stay_local(small):
    with pytest.raises(KitError, match="no parameter inside"):
        small.value("inside")


def test_capacitance_of_a_subckt_at_given_sizes(small):
    assert small.capacitance("plate", w=4.2, l=4.2) == pytest.approx(2e-15 * 4.35 ** 2)
    assert small.capacitance("plate") == pytest.approx(2e-15 * 1.15 ** 2)


def test_capacitors_of_one_subckt_add_up(small):
    assert small.capacitance("two_plates", w=2, l=3) == pytest.approx(2 * 2e-15 * 6)


def test_diode_card_with_its_area_and_perimeter(small):
    card, area, perimeter = small.diode("junction", ("cj", "mj", "pb"), area=1.5, perim=4)
    assert card == pytest.approx({"cj": 1.35e-15, "mj": 0.5, "pb": 0.8})
    assert (area, perimeter) == (1.5, 8.0)


@pytest.mark.parametrize("call, message", [
    (lambda lib: lib.value("circular"), "circular is defined through itself"),
    (lambda lib: lib.value("garbled"), "cannot read"),
    (lambda lib: lib.value("absent"), "no parameter absent"),
    (lambda lib: lib.capacitance("absent"), "no .subckt absent"),
    (lambda lib: lib.capacitance("plate", width=4), "takes no width"),
    (lambda lib: lib.capacitance("no_capacitor"), "holds no capacitor"),
    (lambda lib: lib.diode("plate", ("cj",)), "holds 0 diodes"),
    (lambda lib: lib.diode("junction", ("cjsw",)), "has no cjsw"),
])
def test_bad_reads_fail(small, call, message):
    with pytest.raises(KitError, match=message):
        call(small)


@pytest.mark.parametrize("section, message", [
    ("ff", "no complete .lib ff section"),
    ("ss", "missing.spice: No such file"),
    ("loop", "includes itself"),
])
def test_bad_sections_fail(section, message):
    with pytest.raises(KitError, match=message):
        kit.Library(CASES / "lib.spice", section)


def test_missing_library_fails(tmp_path):
    with pytest.raises(KitError, match="No such file"):
        kit.Library(tmp_path / "sky130.lib.spice", "tt")


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.library("tt")


def test_pdk_root_without_the_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no such model library"):
        kit.library("tt")


def test_assignments_split_at_names_outside_brackets():
    assert kit.assignments("a = {b + c} d=2 e = 'f = g'") == {"a": "{b + c}", "d": "2", "e": "'f = g'"}


# the kit on this machine

@pytest.fixture(scope="module")
def typical():
    return kit.library("tt")


def test_kit_mim_units(typical):
    # sw_cap_mim_ca 2 fF/um2 over the plate widened by sw_cap_mim_dw, 0.15 um
    for model in ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"):
        assert typical.capacitance(model, w=4.2, l=4.2) == pytest.approx(2e-15 * 4.35 ** 2)


def test_kit_photodiode_card(typical):
    card, area, perimeter = typical.diode("sky130_fd_pr__diode_pw2nd_05v5", ("cj", "mj", "pb", "cjsw"),
                                          area=1, perim=8.5)
    assert card == pytest.approx({"cj": 1.35e-15, "mj": 0.44, "pb": 0.729, "cjsw": 3.6001e-17})
    assert (area, perimeter) == (1, 8.5)
