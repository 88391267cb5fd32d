"""PMOS drawn with one finger while the netlist has two: two gates against three."""

from ring_drawing import Drawing, run


def build(folder):
    drawing = Drawing()
    drawing.ring()
    drawing.nmos()
    drawing.pmos(fingers=[5.5])
    return drawing.write(folder)


if __name__ == "__main__":
    run(build)
