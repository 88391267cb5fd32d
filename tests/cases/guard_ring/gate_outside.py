"""NMOS placed to the right of the ring, gate count still matching."""

from ring_drawing import Drawing, run


def build(folder):
    drawing = Drawing()
    drawing.ring()
    drawing.nmos(fingers=[10.0], x=9.0)
    drawing.pmos()
    return drawing.write(folder)


if __name__ == "__main__":
    run(build)
