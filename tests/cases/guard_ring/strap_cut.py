"""Metal1 strap cut across the left side, between two contacts."""

from ring_drawing import METAL1, RING, RING_WIDTH, good, run


def build(folder):
    drawing = good()
    drawing.cut(METAL1, RING[0], 2.7, RING[0] + RING_WIDTH, 2.9)
    return drawing.write(folder)


if __name__ == "__main__":
    run(build)
