"""CDL (M-prefixed, for KLayout's run_lvs.py) and SPICE (X-prefixed, for netgen and ngspice)
flavours of a cell's schematic (cells/<name>/schematic.sp)."""

def _dev_params(dev):
    return f"w={dev.w:.3f}u l={dev.l:.3f}u ng=1 m={dev.nf}"


def cdl(cell):
    lines = [f".SUBCKT {cell.name} {' '.join(cell.ports)}",
             "*.PININFO " + " ".join(f"{p}:{ {'input': 'I', 'output': 'O'}.get(d, 'B')}" for p, d in cell.pins.items())]
    for dev in cell.devices:
        lines.append(f"{dev.name} {dev.d} {dev.g} {dev.s} {dev.b} {dev.model} {_dev_params(dev)}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def spice(cell):
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for dev in cell.devices:
        lines.append(f"X{dev.name[1:]} {dev.d} {dev.g} {dev.s} {dev.b} {dev.model} {_dev_params(dev)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
