"""Writes small ngspice-style binary raw files for the measurement tests."""

import numpy as np


def write(path, plots):
    """plots: list of (plotname, {name: array}) with the scale first."""
    with open(path, "wb") as stream:
        for name, vectors in plots:
            names = list(vectors)
            columns = [np.asarray(vectors[key]) for key in names]
            is_complex = any(np.iscomplexobj(column) for column in columns)
            points = len(columns[0])
            header = [
                "Title: test",
                "Date: none",
                f"Plotname: {name}",
                f"Flags: {'complex' if is_complex else 'real'}",
                f"No. Variables: {len(names)}",
                f"No. Points: {points}",
                "Variables:",
            ]
            kinds = {"time": "time", "frequency": "frequency"}
            for index, key in enumerate(names):
                kind = kinds.get(key, "current" if key.startswith("i(") else "voltage")
                header.append(f"\t{index}\t{key}\t{kind}")
            header.append("Binary:")
            stream.write(("\n".join(header) + "\n").encode("ascii"))
            table = np.column_stack(columns)
            if is_complex:
                table = table.astype(complex)
                table = np.stack([table.real, table.imag], axis=-1)
            stream.write(np.ascontiguousarray(table, dtype="<f8").tobytes())
