"""ngspice raw file reader"""

import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path, min_points=2):
    """Return {vector name: array} of the first plot of a real-valued raw file."""
    with open(path, "rb") as handle:
        data = handle.read()

    marker_binary = data.find(b"Binary:\n")
    marker_values = data.find(b"Values:\n")
    if marker_binary < 0 and marker_values < 0:
        raise RawFileError(f"{path}: no Binary: or Values: section")
    binary = marker_binary >= 0 and (marker_values < 0 or marker_binary < marker_values)
    header_end = marker_binary if binary else marker_values
    header = data[:header_end].decode("ascii", errors="replace").splitlines()

    # read the header
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise RawFileError(f"{path}: complex data is not read here")
    if len(names) != count or count < 2 or points < min_points:
        raise RawFileError(f"{path}: {len(names)} names for {count} variables, {points} points")

    # read the values
    if binary:
        body = data[header_end + len(b"Binary:\n"):]
        needed = count * points * 8
        if len(body) < needed:
            raise RawFileError(f"{path}: {len(body)} bytes of data, {needed} needed")
        table = np.frombuffer(body[:needed], dtype="<f8").reshape(points, count)
    else:
        words = data[header_end + len(b"Values:\n"):].split()
        numbers = [float(word) for index, word in enumerate(words) if index % (count + 1) != 0]
        if len(numbers) != count * points:
            raise RawFileError(f"{path}: {len(numbers)} values, {count * points} needed")
        table = np.array(numbers).reshape(points, count)

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds NaN or infinity")
    return {name: table[:, index].copy() for index, name in enumerate(names)}
