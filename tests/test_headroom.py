# ============================================================================
# test_headroom.py  saturation and headroom budget
# ============================================================================

import math

import pytest

from klover_sizer import headroom


def point(vgs, vds, vdsat):
    return {"vgs": vgs, "vds": vds, "vdsat": vdsat}


def design(load_vdsat=0.1, casc_vds=0.8):
    return {
        "in":    point(0.70, 0.30, 0.06),
        "casc":  point(0.70, casc_vds, 0.06),
        "bleed": point(1.30, 1.30, 0.35),
        "load":  point(1.10, 0.30, load_vdsat),
        "sf":    point(0.70, 0.90, 0.06),
        "sink":  point(0.75, 0.70, 0.15),
    }


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_load_headroom_just_inside_passes():
    # 1.62 - 0.70 - 0.70 = 0.22 V, so a load VDSAT of 0.119 V leaves 101 mV
    assert headroom.check("ss_cold@1.62", 1.62, design(load_vdsat=0.119)) == []


def test_load_headroom_just_past_fails_naming_corner():
    short = headroom.check("ss_cold@1.62", 1.62, design(load_vdsat=0.121))
    assert [item.device for item in short] == ["load headroom"]
    assert "load headroom at ss_cold@1.62" in str(short[0])


def test_load_headroom_at_fs_cold_just_past_fails_naming_corner():
    # fs at -40 C: 1.62 - 0.74 - 0.68 = 0.20 V, so a load VDSAT of 0.101 V leaves 99 mV
    points = design()
    points["in"] = point(0.74, 0.25, 0.06)
    points["sf"] = point(0.68, 0.88, 0.06)
    points["load"] = point(1.10, 0.20, 0.099)
    assert headroom.check("fs_cold@1.62", 1.62, points) == []
    points["load"] = point(1.10, 0.20, 0.101)
    short = headroom.check("fs_cold@1.62", 1.62, points)
    assert [item.device for item in short] == ["load headroom"]
    assert str(short[0]).startswith("load headroom at fs_cold@1.62: 99.0 mV of margin")


def test_out_level_just_under_its_rule_fails_naming_corner():
    # OUT must sit 0.35 V above the sink's VDS,sat of 0.15 V
    points = design()
    points["sink"] = point(0.75, 0.501, 0.15)
    assert headroom.check("ss_hot@1.62", 1.62, points) == []
    points["sink"] = point(0.75, 0.499, 0.15)
    short = headroom.check("ss_hot@1.62", 1.62, points)
    assert [item.device for item in short] == ["out level"]
    assert str(short[0]).startswith("OUT level at ss_hot@1.62: 349.0 mV above VDS,sat(sink)")


def test_saturation_margin_just_past_fails_naming_device():
    short = headroom.check("tt@1.8", 1.8, design(casc_vds=0.109))
    assert [item.device for item in short] == ["casc"]
    assert headroom.check("tt@1.8", 1.8, design(casc_vds=0.111)) == []


# ----------------------------------------------------------------------------
# Worst pick
# ----------------------------------------------------------------------------

def test_worst_is_the_smallest_spare_in_either_order():
    first = design()
    first["bleed"] = point(1.30, 0.42, 0.35)    # 20 mV spare
    first["casc"] = point(0.70, 0.14, 0.06)     # 30 mV spare
    second = dict(reversed(list(first.items())))
    assert headroom.worst("tt", 1.8, first)[0] == "bleed"
    assert headroom.worst("tt", 1.8, second)[0] == "bleed"

    first["casc"] = point(0.70, 0.12, 0.06)     # now 10 mV spare
    second = dict(reversed(list(first.items())))
    assert headroom.worst("tt", 1.8, first)[0] == "casc"
    assert headroom.worst("tt", 1.8, second)[0] == "casc"


def test_out_level_against_load_headroom_in_either_order():
    first = design(load_vdsat=0.115)            # load headroom 5 mV spare
    first["sink"] = point(0.75, 0.508, 0.15)    # OUT level 8 mV spare
    second = dict(reversed(list(first.items())))
    assert headroom.worst("tt", 1.62, first)[0] == "load headroom"
    assert headroom.worst("tt", 1.62, second)[0] == "load headroom"

    first["sink"] = point(0.75, 0.503, 0.15)    # now 3 mV spare
    second = dict(reversed(list(first.items())))
    assert headroom.worst("tt", 1.62, first)[0] == "out level"
    assert headroom.worst("tt", 1.62, second)[0] == "out level"
    name, margin, needed = headroom.worst("tt", 1.62, second)
    assert (margin, needed) == pytest.approx((0.353, 0.35))


def test_shortfalls_are_sorted_worst_first():
    points = design(load_vdsat=0.16, casc_vds=0.10)
    short = headroom.check("tt", 1.62, points)
    assert [item.device for item in short] == ["load headroom", "casc"]


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_device_fails():
    points = design()
    del points["sf"]
    with pytest.raises(headroom.HeadroomError, match="sf"):
        headroom.check("tt", 1.8, points)


def test_nan_in_operating_point_fails():
    points = design()
    points["in"]["vdsat"] = math.nan
    with pytest.raises(headroom.HeadroomError, match="in at tt: no vdsat"):
        headroom.check("tt", 1.8, points)


def test_missing_quantity_fails():
    points = design()
    del points["load"]["vds"]
    with pytest.raises(headroom.HeadroomError, match="load at tt: no vds"):
        headroom.check("tt", 1.8, points)
