# ============================================================================
# read_sequence.py  Access sequence of the read testbench
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import rom_image

IDLE_SECONDS = 1e-6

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
