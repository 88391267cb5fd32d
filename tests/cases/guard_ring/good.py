"""Closed, contacted and strapped ring around one NMOS and a two-finger PMOS."""

from ring_drawing import good, run


def build(folder):
    return good().write(folder)


if __name__ == "__main__":
    run(build)
