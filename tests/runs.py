# =============================================================================
# runs.py  sizing, decks and ngspice runs shared by tests
# =============================================================================

from concurrent.futures import ThreadPoolExecutor

from gmci import design, netlist, spice

# A stand-in pixel has no op-amp, so it instantiates this as xop to give the
# benches' guard a quiet compensation node, xop.yz.
QUIET_YZ = """.subckt quiet_yz vss
Ryz yz vss 1k
.ends quiet_yz
"""


def run_decks(decks):
    # at most two ngspice processes at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(spice.run, decks))


def one(figures, name):
    found = spice.values(figures, name)
    if len(found) != 1:
        raise spice.SpiceError(f"figure '{name}' was printed {len(found)} times")
    return found[0]


def reference():
    return design.load_sizing(design.sizing_path("reference"))


def bench(name, sizing=None, **case):
    """A bench rendered from the reference sizing, with case fields changed."""
    sizing = sizing or reference()
    return netlist.render_bench(name, dict(sizing, case=dict(sizing["case"], **case)), "test")
