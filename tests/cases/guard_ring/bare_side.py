"""Ring whose top side has contacts only at its two corners."""

from ring_drawing import Drawing, ring_contacts, run


def build(folder):
    contacts = ring_contacts()
    contacts["top"] = [contacts["top"][0], contacts["top"][-1]]
    drawing = Drawing()
    drawing.ring(contacts)
    drawing.transistors()
    return drawing.write(folder)


if __name__ == "__main__":
    run(build)
