"""Waveform tables written as ngspice's wrdata writes them, for the read-out tests."""

import numpy


def write_table(path, data):
    """One column a vector under a header of ngspice's names: node voltages bare, branch currents as NAME#branch."""
    names = list(data)
    table = numpy.column_stack([data[name] for name in names])
    bare = [name[2:-1] if name.startswith("v(") else name for name in names]
    bare = [name[2:-1] + "#branch" if name.startswith("i(") else name for name in bare]
    numpy.savetxt(path, table, header=" ".join(bare), comments="")
