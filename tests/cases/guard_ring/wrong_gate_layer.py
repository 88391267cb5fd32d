"""Gate fingers drawn in Metal2 instead of GatPoly, so the layout has no gates."""

from ring_drawing import Drawing, METAL2, run


def build(folder):
    drawing = Drawing()
    drawing.ring()
    drawing.nmos(gate_layer=METAL2)
    drawing.pmos(gate_layer=METAL2)
    return drawing.write(folder)


if __name__ == "__main__":
    run(build)
