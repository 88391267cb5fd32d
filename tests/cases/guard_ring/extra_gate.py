"""NMOS drawn with two fingers while the netlist has one: four gates against three."""

from ring_drawing import Drawing, run


def build(folder):
    drawing = Drawing()
    drawing.ring()
    drawing.nmos(fingers=[2.0, 3.0])
    drawing.pmos()
    return drawing.write(folder)


if __name__ == "__main__":
    run(build)
