"""Binary ngspice raw files for tests."""

import numpy as np


def write(path, names, columns, complex_values=False, plotname=None):
    """Write one plot whose first column is the scale."""
    columns = [np.asarray(column) for column in columns]
    points = columns[0].size
    kind = "AC Analysis" if complex_values else "Transient Analysis"
    header = [
        "Title: test case",
        "Date: none",
        f"Plotname: {plotname or kind}",
        f"Flags: {'complex' if complex_values else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    units = ["frequency" if complex_values else "time"] + ["voltage"] * (len(names) - 1)
    header += [f"\t{index}\t{name}\t{unit}" for index, (name, unit) in enumerate(zip(names, units))]
    header.append("Binary:")
    table = np.column_stack(columns)
    if complex_values:
        data = np.empty((points, 2 * len(names)))
        data[:, 0::2] = table.real
        data[:, 1::2] = table.imag
    else:
        data = table.real
    with open(path, "wb") as raw:
        raw.write(("\n".join(header) + "\n").encode("latin-1"))
        raw.write(np.ascontiguousarray(data, dtype="<f8").tobytes())
