"""Ring with a 0.3 um gap cut through the Activ of its right side."""

from ring_drawing import Drawing, ACTIV, RING, RING_WIDTH, ring_contacts, run


def build(folder):
    contacts = ring_contacts()
    contacts["right"] = [(x, y) for x, y in contacts["right"] if not 2.8 < y < 3.2]
    drawing = Drawing()
    drawing.ring(contacts)
    drawing.cut(ACTIV, RING[2] - RING_WIDTH, 2.85, RING[2], 3.15)
    drawing.transistors()
    return drawing.write(folder)


if __name__ == "__main__":
    run(build)
