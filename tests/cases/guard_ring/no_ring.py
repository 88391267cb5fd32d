"""The transistors without any ring."""

from ring_drawing import Drawing, run


def build(folder):
    drawing = Drawing()
    drawing.transistors()
    return drawing.write(folder)


if __name__ == "__main__":
    run(build)
