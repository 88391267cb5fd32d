"""Starting sizes of lp_sa_deq. The hand calculation behind each is in doc/sizing.md."""

# name: (w total um, l um, fingers)
START = {
    "pass": (1.0, 0.13, 2),        # mp1, mp3
    "latch_p": (1.2, 0.26, 4),     # mp0, mp2, two fingers in each of two strips
    "latch_n": (2.0, 0.26, 4),     # mn1, mn3
    "footer": (2.0, 0.20, 4),      # mn4, mn5, beside the latch NMOS in its strips
    "deq": (0.5, 0.13, 1),         # mp4a, mp4b
    "header": (2.4, 0.13, 8),      # mph, two fingers in each of the four PMOS strips
    "inv_n": (0.5, 0.13, 1),
    "inv_p": (1.0, 0.13, 2),
}
