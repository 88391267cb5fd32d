"""Metal1 opened over one left-side contact while the strap stays closed around it."""

from ring_drawing import METAL1, good, run


def build(folder):
    drawing = good()
    drawing.cut(METAL1, 0.1, 2.9, 0.3, 3.1)
    return drawing.write(folder)


if __name__ == "__main__":
    run(build)
