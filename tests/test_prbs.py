import numpy as np
import pytest

from abateslicer.prbs import prbs7


def windows(bits, width=7):
    """Every cyclic window of one period as a number, first bit as msb."""
    wrapped = np.concatenate((bits, bits[:width - 1]))
    return [int("".join(map(str, wrapped[i:i + width])), 2) for i in range(bits.size)]


def test_period_is_127():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert 0 < bits[:127].sum() < 127


def test_every_nonzero_pattern_once_per_period():
    found = windows(prbs7(127))
    assert sorted(found) == list(range(1, 128))


def test_polynomial_is_x7_x6_1():
    # x^7 + x^6 + 1 means b[n] = b[n-6] xor b[n-7]
    bits = prbs7(300)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    assert not np.array_equal(bits[7:], bits[6:-1] ^ bits[:-7])


def test_bits_are_integers_and_seeds_differ():
    bits = prbs7(20)
    assert bits.dtype.kind == "i" and bits.size == 20 and set(bits) == {0, 1}
    assert not np.array_equal(prbs7(20, seed=0x01), bits)
    assert np.array_equal(prbs7(20, seed=0x7F), bits)


def test_seed_is_the_last_seven_bits():
    # a run seeded with the last seven bits carries on where it stopped
    bits = prbs7(40)
    seed = int("".join(map(str, bits[13:20])), 2)
    assert np.array_equal(prbs7(20, seed=seed), bits[20:])


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


def test_negative_count_raises():
    with pytest.raises(ValueError):
        prbs7(-1)
