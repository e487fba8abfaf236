from pathlib import Path

import numpy as np

from measure.waveform import MeasureError


def load_raw(path):
    """The vectors of an ngspice binary raw file with one real plot, by name, as arrays."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields, names, listing = {}, [], False
    for line in header:
        if listing:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1])
                continue
            listing = False
        if line.startswith("Variables:"):
            listing = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path} holds complex data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} does not give its number of variables and points") from None
    if len(names) != count:
        raise MeasureError(f"{path} lists {len(names)} variables, not {count}")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size != count * points:
        raise MeasureError(f"{path} holds {values.size} numbers, not {count} x {points}")
    table = values.reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}
