"""Contact stretch of 0.99 um on the bottom side, just under the limit."""

from ring_drawing import contact_gap, run


def build(folder):
    return contact_gap(0.99).write(folder)


if __name__ == "__main__":
    run(build)
