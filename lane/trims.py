"""Static trim codes a process corner"""

# One code a process, chosen at 27 C and kept at the hot and cold corners, as a
# trim at test would be.
STATIC_TRIMS = {
    "tt": {"delay": 5, "band": 2, "degen": 0},
    "ss": {"delay": 1, "band": 0, "degen": 0},
    "ff": {"delay": 10, "band": 3, "degen": 0},
}


def static_trims(process):
    try:
        return dict(STATIC_TRIMS[process])
    except KeyError:
        raise SystemExit(f"no static trims for process {process}") from None
