"""Closed-form test signals, sampled on a slightly uneven grid as ngspice's time step is."""

import numpy


def grid(stop, step=0.2e-12, seed=1):
    generator = numpy.random.default_rng(seed)
    steps = step * (0.6 + 0.4 * generator.random(int(stop / step * 1.3) + 10))
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return time[time <= stop]


def write(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    numpy.savetxt(path, numpy.column_stack(columns))
