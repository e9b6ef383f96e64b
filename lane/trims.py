"""Static trim codes a process corner"""

# One code a process, chosen at 27 C and kept at the hot and cold corners, as a
# trim at test would be.
STATIC_TRIMS = {
    "tt": {"delay": 8, "band": 1, "degen": 4},
    "ss": {"delay": 8, "band": 1, "degen": 4},
    "ff": {"delay": 8, "band": 1, "degen": 4},
}


def static_trims(process):
    try:
        return dict(STATIC_TRIMS[process])
    except KeyError:
        raise SystemExit(f"no static trims for process {process}") from None
