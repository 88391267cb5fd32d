"""The top cell and its subcell with no shapes at all."""

from ring_drawing import Drawing, run


def build(folder):
    return Drawing().write(folder)


if __name__ == "__main__":
    run(build)
