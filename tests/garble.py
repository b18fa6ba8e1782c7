"""Spoiling a bench's output file, for the tests that a post script refuses it."""


def garble_line(path, index, old, new):
    """Replace the first `old` in line `index` (0 is the header) of the file at path by `new`."""
    with open(path) as handle:
        lines = handle.readlines()
    garbled = lines[index].replace(old, new, 1)
    if garbled == lines[index]:
        raise ValueError(f"{path}: line {index} holds no {old!r} to garble")
    lines[index] = garbled
    with open(path, "w") as handle:
        handle.writelines(lines)
