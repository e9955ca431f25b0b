# ============================================================================
# test_interpolation.py  cubic taps, bin edges and the inverse lookups
# ============================================================================

import numpy
import pytest

from klover_sizer import lookup, tables

AXIS = numpy.array([0.1, 0.15, 0.25, 0.4, 0.45, 0.7, 1.0, 1.6])


def cubic(x):
    return 0.3 - 1.7 * x + 2.2 * x ** 2 - 0.9 * x ** 3


def interpolated(axis, values, function, segments=None):
    taps = lookup._taps(axis, values, "x", segments)
    return sum(weight * function(axis)[index] for index, weight in taps)


# ----------------------------------------------------------------------------
# Taps along one axis
# ----------------------------------------------------------------------------

def test_inner_points_reproduce_a_cubic_exactly():
    values = numpy.array([0.2, 0.3, 0.42, 0.5, 0.9])
    assert interpolated(AXIS, values, cubic) == pytest.approx(cubic(values), rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("value", [0.12, 1.3])
def test_end_intervals_fall_back_to_three_points(value):
    # three points hold a parabola exactly but not a cubic
    parabola = lambda x: 0.4 + 0.8 * x - 1.1 * x ** 2
    assert interpolated(AXIS, numpy.array([value]), parabola)[0] == pytest.approx(parabola(value), rel=1e-12)
    assert abs(interpolated(AXIS, numpy.array([value]), cubic)[0] - cubic(value)) > 1e-6


def test_nodes_are_read_back_exactly():
    assert interpolated(AXIS, AXIS, cubic) == pytest.approx(cubic(AXIS), rel=1e-12, abs=1e-12)


def test_weights_sum_to_one():
    values = numpy.linspace(AXIS[0], AXIS[-1], 57)
    total = sum(weight for _, weight in lookup._taps(AXIS, values, "x"))
    assert total == pytest.approx(numpy.ones(57), abs=1e-12)


def test_no_tap_reaches_across_a_bin_edge():
    # two parabolas that meet nowhere, joined at a pair of nodes EDGE_GAP apart; next to the
    # edge three taps are left, which hold a parabola exactly
    gap = tables.EDGE_GAP
    axis = numpy.array([0.15, 0.2, 0.3, 0.5 - gap, 0.5, 0.6, 0.8, 1.0])
    segments = numpy.concatenate([[0], numpy.cumsum(numpy.diff(axis) < 1.5 * gap)])
    parabola = lambda x: 0.4 + 0.8 * x - 1.1 * x ** 2
    stepped = lambda x: numpy.where(x < 0.5 - gap / 2, parabola(x), 3.0 - parabola(x))
    for value in (0.32, 0.45, 0.499, 0.5, 0.52, 0.65):
        expected = float(stepped(numpy.array(value)))
        assert interpolated(axis, numpy.array([value]), stepped, segments)[0] == pytest.approx(expected, rel=1e-9)

    # the same axis read without its segments blends the two bins
    assert abs(interpolated(axis, numpy.array([0.45]), stepped)[0] - float(stepped(numpy.array(0.45)))) > 0.1


def test_the_length_axis_finds_every_bin_edge_of_the_grid():
    axis = numpy.array(tables.LENGTHS)
    segments = numpy.concatenate([[0], numpy.cumsum(numpy.diff(axis) < 1.5 * tables.EDGE_GAP)])
    starts = [axis[index] for index in range(1, len(axis)) if segments[index] != segments[index - 1]]
    assert starts == [0.18, 0.25, 0.5, 1.0, 2.0, 4.0]


def test_two_axes_interpolate_as_the_product_of_their_taps():
    second = numpy.array([0.0, 0.2, 0.5, 0.6, 0.9])
    grid = cubic(AXIS)[:, None] * (1 + second[None, :] ** 2)
    x, y = numpy.array([0.33, 0.8]), numpy.array([0.31, 0.77])
    value = lookup._interpolate(grid, [lookup._taps(AXIS, x, "x"), lookup._taps(second, y, "y")])
    assert value == pytest.approx(cubic(x) * (1 + y ** 2), rel=1e-9)

    # a scalar on one axis is summed out first, and must give the same value
    scalar = lookup._interpolate(grid, [lookup._taps(AXIS, x, "x"), lookup._taps(second, 0.31, "y")])
    assert scalar == pytest.approx(cubic(x) * (1 + 0.31 ** 2), rel=1e-9)


@pytest.mark.parametrize("value", [0.0999, 1.6001, float("nan")])
def test_a_value_off_the_axis_is_refused(value):
    with pytest.raises(tables.TableError, match="x"):
        lookup._taps(AXIS, numpy.array([value]), "x")


# ----------------------------------------------------------------------------
# Inverse lookups on the fine VGS axis
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical():
    path = tables.path_for(tables.Request("nfet_01v8", "tt", 27.0, 3.0), lookup.TABLES)
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make tables")
    return lookup.read(path)


def test_lookup_vgs_returns_the_vgs_at_which_lookup_gives_the_asked_gm_id(typical):
    generator = numpy.random.default_rng(2218)
    count = 400
    l = numpy.exp(generator.uniform(numpy.log(0.16), numpy.log(3.8), count))
    vds = generator.uniform(0.15, 1.5, count)
    vsb = generator.uniform(0.0, 0.7, count)
    gm_id = generator.uniform(6.0, 20.0, count)
    vgs = lookup.lookup_vgs(typical, gm_id=gm_id, l=l, vds=vds, vsb=vsb)
    reached = lookup.lookup(typical, "GM_ID", l=l, vgs=vgs, vds=vds, vsb=vsb)
    assert numpy.abs(reached / gm_id - 1).max() < 5e-4


def test_vgs_for_density_returns_the_vgs_of_that_current(typical):
    l, vds, vsb = numpy.array([0.2, 0.45, 1.3, 2.6]), numpy.array([0.3, 0.9, 0.55, 1.2]), numpy.array([0, 0.3, 0.1, 0.6])
    density = numpy.array([3e-5, 2e-6, 4e-7, 1e-7])
    vgs = lookup.vgs_for_density(typical, density, l, vds, vsb)
    reached = lookup.lookup(typical, "ID", l=l, vgs=vgs, vds=vds, vsb=vsb)
    assert numpy.abs(reached / density - 1).max() < 2e-3


def test_fine_vgs_axis_holds_every_node(typical):
    nodes = typical.axes["vgs"]
    assert numpy.isclose(typical.fine_vgs[::lookup.REFINE], nodes, rtol=0, atol=1e-12).all()
    assert typical.refine.shape == (len(nodes), len(typical.fine_vgs))
