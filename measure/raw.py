import os

import numpy as np

from . import MeasureError

GROUND = ("0", "gnd")


class Plot:
    def __init__(self, path, complex_data, names, data):
        self.path = path
        self.complex = complex_data
        self.names = names
        self.data = data
        self.index = {name.lower(): i for i, name in enumerate(names)}

    @property
    def points(self):
        return self.data.shape[0]

    def vector(self, name):
        key = name.lower()
        if key not in self.index:
            raise MeasureError(f"{self.path}: no vector '{name}'")
        values = self.data[:, self.index[key]]
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{self.path}: vector '{name}' is not finite")
        return values

    def scale(self):
        return self.vector(self.names[0]).real

    def node(self, node):
        if node.lower() in GROUND:
            return np.zeros(self.points)
        key = f"v({node})"
        if key.lower() not in self.index and node.lower() in self.index:
            key = node
        return self.vector(key).real


def read_raw(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing file")
    with open(path, "rb") as handle:
        blob = handle.read()

    # HEADER
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no 'Binary:' section (not an ngspice binary raw file)")
    lines = blob[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in lines:
        if in_variables and line[:1] in ("\t", " "):
            parts = line.split()
            if len(parts) < 2:
                raise MeasureError(f"{path}: bad variable line '{line}'")
            names.append(parts[1])
            continue
        in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True

    flags = fields.get("Flags", "").split()
    if not {"real", "complex"} & set(flags):
        raise MeasureError(f"{path}: flags '{' '.join(flags)}' are neither real nor complex")
    complex_data = "complex" in flags
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: bad or missing header count ({error})") from None
    if count != len(names) or count < 1:
        raise MeasureError(f"{path}: header lists {len(names)} variables, expected {count}")
    if points < 1:
        raise MeasureError(f"{path}: no points")

    # DATA
    width = 2 if complex_data else 1
    size = points * count * width * 8
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) < size:
        raise MeasureError(f"{path}: truncated data ({len(body)} of {size} bytes)")
    if len(body) > size and not body[size:].startswith(b"Title:"):
        raise MeasureError(f"{path}: {len(body) - size} stray bytes after the data")
    values = np.frombuffer(body[:size], dtype="<f8").reshape(points, count * width)
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return Plot(path, complex_data, names, values)


def write_raw(path, names, columns, plotname="Transient Analysis"):
    table = np.stack([np.asarray(column) for column in columns], axis=1)
    complex_data = np.iscomplexobj(table)
    header = [f"Title: {plotname}", f"Plotname: {plotname}", f"Flags: {'complex' if complex_data else 'real'}",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)] + ["Binary:", ""]
    if complex_data:
        table = np.stack([table.real, table.imag], axis=2).reshape(len(table), -1)
    with open(path, "wb") as handle:
        handle.write("\n".join(header).encode("ascii"))
        handle.write(np.ascontiguousarray(table, dtype="<f8").tobytes())
