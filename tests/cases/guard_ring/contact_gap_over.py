"""Contact stretch of 1.01 um on the bottom side, just past the limit."""

from ring_drawing import contact_gap, run


def build(folder):
    return contact_gap(1.01).write(folder)


if __name__ == "__main__":
    run(build)
