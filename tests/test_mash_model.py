import numpy as np
import pytest

from omel import mash

FRACTIONS = [0, 1, 2, 0x4000, 0x4CCD, 0x8000, 0x8A3D, 19661, 0xFFFE, 0xFFFF]


@pytest.mark.parametrize("n_frac", FRACTIONS)
def test_every_block_counts_exactly(n_frac):
    blocks = 4
    ratio = mash.ratios(10, n_frac, blocks * mash.MODULUS)
    counts = ratio.reshape(blocks, mash.MODULUS).sum(axis=1)
    assert np.all(counts == 10 * mash.MODULUS + n_frac)


def test_exact_count_for_random_fractions():
    rng = np.random.default_rng(7)
    for n_frac in rng.integers(0, mash.MODULUS, 40):
        assert mash.offsets(int(n_frac), mash.MODULUS).sum() == n_frac


@pytest.mark.parametrize("n_frac", FRACTIONS)
def test_offset_stays_within_minus_one_to_two(n_frac):
    c = mash.offsets(n_frac, 3 * mash.MODULUS)
    assert c.min() >= -1 and c.max() <= 2


def test_ratio_range_at_the_ends():
    assert mash.ratios(8, 0x8A3D, 2000).min() == 7
    assert mash.ratios(11, 0x8A3D, 2000).max() == 13


def test_quarter_worked_by_hand():
    # n_frac 0x4000 from acc1 = acc2 = 1:
    # edge  acc1 after  carry1  acc2 after  carry2  c
    #   0     16385        0      16386        0    0
    #   1     32769        0      49155        0    0
    #   2     49153        0      32772        1    1
    #   3         1        1      32773        0    0
    #   4     16385        0      49158        0    0
    #   5     32769        0      16391        1    1
    #   6     49153        0          8        1    0
    #   7         1        1          9        0    0
    assert list(mash.ratios(10, 0x4000, 8)) == [10, 10, 11, 10, 10, 11, 10, 10]


def test_stepped_model_matches_vector_model():
    for n_frac in (1, 0x4CCD, 0x8A3D, 0xFFFF):
        stepped = mash.Mash11(9, n_frac)
        assert [stepped.clock() for _ in range(5000)] == list(mash.ratios(9, n_frac, 5000))


def test_hold_freezes_state():
    free, held = mash.Mash11(10, 0x8A3D), mash.Mash11(10, 0x8A3D)
    for _ in range(37):
        free.clock()
        held.clock()
    frozen = held.ratio
    assert all(held.clock(hold=True) == frozen for _ in range(11))
    assert [free.clock() for _ in range(500)] == [held.clock() for _ in range(500)]


def test_divider_code():
    assert mash.divider_code(7) == (7, 0b00)
    assert mash.divider_code(8) == (8, 0b01)
    assert mash.divider_code(13) == (13, 0b01)
    assert mash.divider_code(16) == (0, 0b11)


@pytest.mark.parametrize(
    "n_int, n_frac, cycles, error",
    [
        (7, 0, 10, ValueError),
        (12, 0, 10, ValueError),
        (10, -1, 10, ValueError),
        (10, 1 << 16, 10, ValueError),
        (10, 0, 0, ValueError),
        (10, 0.5, 10, TypeError),
        (10.0, 0, 10, TypeError),
        (10, 0, True, TypeError),
    ],
)
def test_bad_inputs_are_refused(n_int, n_frac, cycles, error):
    with pytest.raises(error):
        mash.ratios(n_int, n_frac, cycles)


def test_bad_ratio_is_refused():
    with pytest.raises(ValueError):
        mash.divider_code(3)
    with pytest.raises(ValueError):
        mash.Mash11(12, 0)
