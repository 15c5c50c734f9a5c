import numpy as np
import pytest


def write_table(path, columns):
    """A table in the layout that wrdata gives with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")


@pytest.fixture
def uneven_time():
    """Time steps of 2 to 10 ps from 0 to 160 ns, as ngspice takes them."""
    generator = np.random.default_rng(7)
    steps = generator.uniform(2e-12, 10e-12, size=40000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= 160e-9]
