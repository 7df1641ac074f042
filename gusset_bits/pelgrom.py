"""Pelgrom estimates of threshold mismatch from the kit's mismatch parameters."""
import math
import re

from .draw import kit_file

MISMATCH = ("libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")
DEVICES = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos"}


class PelgromError(Exception):
    """Mismatch parameters that cannot be read; the message is one line."""


def coefficients(path=None):
    """Threshold mismatch coefficient of each device in mV um: the kit's delvto parameter, which
    its model divides by sqrt(m w l) with w and l in um, as the sigma of one device."""
    path = path or kit_file(*MISMATCH)
    try:
        text = path.read_text()
    except OSError as error:
        raise PelgromError(f"{path}: cannot read the kit's mismatch parameters ({error.strerror})") from None
    found = {}
    for device, prefix in DEVICES.items():
        match = re.search(rf"^\.param\s+{prefix}_delvto_mm\s*=\s*(\S+)\s*$", text, re.M)
        if not match:
            raise PelgromError(f"{path}: no {prefix}_delvto_mm")
        try:
            found[device] = float(match.group(1)) * 1000
        except ValueError:
            raise PelgromError(f"{path}: unreadable {prefix}_delvto_mm") from None
    return found


def device_sigma(coefficient, width, length):
    """Threshold sigma of one device in mV, width and length in um over all fingers."""
    if width <= 0 or length <= 0:
        raise PelgromError(f"a device of {width} by {length} um has no area")
    return coefficient / math.sqrt(width * length)


def pair_sigma(coefficient, width, length):
    """Sigma of the threshold difference of two equal devices, in mV."""
    return math.sqrt(2) * device_sigma(coefficient, width, length)


def latch_sigma(nmos, pmos):
    """Input-referred offset sigma of a cross-coupled inverter pair, in mV, from the threshold
    sigmas of its NMOS and PMOS: each inverter's trip point moves by half of each threshold
    shift, and the offset is the difference of the two trip points."""
    return math.sqrt(2) * 0.5 * math.hypot(nmos, pmos)
