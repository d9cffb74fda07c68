"""Dark row reads for the correction tests."""

DARK_TOP = 2 ** 24
CYCLE_TOP = 2 ** 32

# 64 frames of 512 counted cycles, 516 cycles each, at a dark density of 1/62.5
FRAME = 512
FRAME_CYCLES = 516
WINDOW = 64 * FRAME_CYCLES
ONES = 528
DENSITY = ONES / WINDOW

PLAIN = ({"rd_dark": 1000, "rd_cycles": 50_000},
         {"rd_dark": 1000 + ONES, "rd_cycles": 50_000 + WINDOW})
DARK_WRAP = ({"rd_dark": DARK_TOP - 100, "rd_cycles": 70_000},
             {"rd_dark": ONES - 100, "rd_cycles": 70_000 + WINDOW})
CYCLE_WRAP = ({"rd_dark": 3, "rd_cycles": CYCLE_TOP - 1000},
              {"rd_dark": 3 + ONES, "rd_cycles": WINDOW - 1000})
BOTH_WRAP = ({"rd_dark": DARK_TOP - 1, "rd_cycles": CYCLE_TOP - 1},
             {"rd_dark": ONES - 1, "rd_cycles": WINDOW - 1})

# ten frames of 128 counted cycles, then ten of 4096, at 1/80
MIXED_CYCLES = 10 * (128 + 4) + 10 * (4096 + 4)
MIXED_ONES = 529
MIXED = ({"rd_dark": 17, "rd_cycles": 1_000_000},
         {"rd_dark": 17 + MIXED_ONES, "rd_cycles": 1_000_000 + MIXED_CYCLES})

GOOD = {"rd_dark": 1000, "rd_cycles": 50_000}

# reads that no host may turn into a number
GARBLED = {
    "dark beyond 24 bits": {"rd_dark": DARK_TOP, "rd_cycles": 60_000},
    "cycles beyond 32 bits": {"rd_dark": 1200, "rd_cycles": CYCLE_TOP},
    "negative dark": {"rd_dark": -1, "rd_cycles": 60_000},
    "negative cycles": {"rd_dark": 1200, "rd_cycles": -5},
    "dark as a float": {"rd_dark": 1200.0, "rd_cycles": 60_000},
    "cycles as a fraction": {"rd_dark": 1200, "rd_cycles": 60_000.5},
    "dark as text": {"rd_dark": "1200", "rd_cycles": 60_000},
    "dark as a flag": {"rd_dark": True, "rd_cycles": 60_000},
    "dark missing": {"rd_cycles": 60_000},
    "cycles missing": {"rd_dark": 1200},
    "dark unread": {"rd_dark": None, "rd_cycles": 60_000},
    "nothing read": None,
    "bare number": 1200,
}

# pairs that are well formed but give no density
NO_DENSITY = {
    "same read twice": (GOOD, dict(GOOD)),
    "more ones than cycles": (GOOD, {"rd_dark": 1000 + 20, "rd_cycles": 50_000 + 10}),
    "window past a turn of the dark count": (GOOD, {"rd_dark": 1000, "rd_cycles": 50_000 + DARK_TOP}),
}
