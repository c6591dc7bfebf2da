"""Port lists from hand-written CDL schematics."""

from pathlib import Path

from . import Error


def logical_lines(text):
    line = ""
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            line += " " + stripped[1:]
            continue
        if line:
            yield line
        line = stripped
    if line:
        yield line


def subckt_ports(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise Error(f"cannot read {path}: {error.strerror}") from None

    for line in logical_lines(text):
        words = line.split()
        if len(words) < 2 or words[0].upper() != ".SUBCKT" or words[1] != cell:
            continue

        ports = []
        for word in words[2:]:
            if "=" in word:
                break
            if word in ports:
                raise Error(f"{path}: port {word} is listed twice on .SUBCKT {cell}")
            ports.append(word)
        if not ports:
            raise Error(f"{path}: .SUBCKT {cell} has no ports")
        return ports

    raise Error(f"{path}: no .SUBCKT {cell}")
