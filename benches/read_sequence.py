# ============================================================================
# read_sequence.py  Access sequence of the read testbench
# ============================================================================

from scripts import rom_image

# The run starts from the operating point with CE low, which is an unbounded
# idle: the bleeders hold every bitline at its DC level and the latch tails sit
# at their resting level. Only the four clocked cycles with CE low before the
# first access are simulated.
IDLE_SECONDS = 20e-9

# A CE-low cycle presents the address of the opposite word, so a runt access
# would show on Q instead of rewriting the same word.
DESELECTED_ADDRESS = {0: 4, 4: 0}


def accesses():
    """Addresses in access order, None for a cycle with CE low."""
    order = rom_image.read_order()
    sequence = [order[1]]
    for index, address in enumerate(order):
        sequence.append(address)
        if index in (0, 1):
            sequence.append(None)
    return sequence


def pins():
    """(address pins value, CE) per cycle, following accesses()."""
    cycles = []
    previous = None
    for address in accesses():
        if address is None:
            cycles.append((DESELECTED_ADDRESS[previous], 0))
        else:
            cycles.append((address, 1))
            previous = address
    return cycles
