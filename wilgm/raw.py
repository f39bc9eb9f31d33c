import numpy


class RawError(Exception):
    pass


def read(path):
    """Vectors of a one-plot real raw file, by name."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()

    # HEADER
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks the variable or point count") from None
    if fields.get("Flags") != "real":
        raise RawError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, header says {count}")

    # VALUES
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RawError(f"{path}: {len(body)} bytes of values, expected {8 * count * points}")
    values = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(values)):
        raise RawError(f"{path}: values that are not finite")
    return {name: values[:, index].copy() for index, name in enumerate(names)}
