import pytest

from conftest import CASES, ROOT
from gusset_bits import pelgrom, spice
from gusset_bits.pelgrom import PelgromError


def test_kit_coefficients():
    assert pelgrom.coefficients() == {"sg13_lv_nmos": pytest.approx(3.9), "sg13_lv_pmos": pytest.approx(2.2)}


def test_hand_calculation_of_one_device_and_a_pair():
    # 2.2 mV um over the square root of 3.0 um by 0.2 um is 2.840 mV; a pair is 4.017 mV.
    assert pelgrom.device_sigma(2.2, 3.0, 0.2) == pytest.approx(2.840, abs=0.001)
    assert pelgrom.pair_sigma(2.2, 3.0, 0.2) == pytest.approx(4.017, abs=0.001)


def test_hand_calculation_of_the_bit():
    # 19.75 and 11.14 mV for 0.3/0.13 um devices, half of each per trip point, two trip points
    assert pelgrom.latch_sigma(19.75, 11.14) == pytest.approx(16.03, abs=0.01)
    assert pelgrom.latch_sigma(11.14, 19.75) == pytest.approx(16.03, abs=0.01)


@pytest.mark.parametrize("width, length", [(0.0, 0.13), (0.3, 0.0), (-0.3, 0.13)])
def test_device_without_area_fails(width, length):
    with pytest.raises(PelgromError):
        pelgrom.device_sigma(2.2, width, length)


@pytest.mark.parametrize("name", ["missing_pmos.lib", "garbled.lib", "none.lib"])
def test_bad_mismatch_file_fails(name):
    with pytest.raises(PelgromError):
        pelgrom.coefficients(CASES / "pelgrom" / name)


def device(cell, name):
    for line in spice.read(ROOT / "cells" / cell / f"{cell}.cdl").splitlines():
        words = line.split()
        if words and words[0] == name:
            fields = dict(word.split("=") for word in words[6:])
            return words[5], float(fields["w"].rstrip("n")) / 1000, float(fields["l"].rstrip("n")) / 1000
    raise AssertionError(f"{cell} has no {name}")


def test_sense_latch_offset_is_at_most_a_third_of_the_bits():
    coefficients = pelgrom.coefficients()
    assert device("gsb_pufsa_1", "MI1") == device("gsb_pufsa_1", "MI2")
    kind, width, length = device("gsb_pufsa_1", "MI1")
    latch = pelgrom.pair_sigma(coefficients[kind], width, length)
    nmos = pelgrom.device_sigma(coefficients["sg13_lv_nmos"], *device("gsb_pufcell_1", "MN1")[1:])
    pmos = pelgrom.device_sigma(coefficients["sg13_lv_pmos"], *device("gsb_pufcell_1", "MP1")[1:])
    bit = pelgrom.latch_sigma(nmos, pmos)
    assert bit / latch >= 3, f"bit {bit:.2f} mV against latch {latch:.2f} mV"
