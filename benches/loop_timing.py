"""Clock period, reset, length and sampling instants of the 256-cycle loop run."""

import numpy as np

PERIOD = 1562.5e-9
CYCLES = 256

# The run starts with the OTA's internal nodes at 0 V, and its output common mode needs five
# cycles at ss_cold to come within 40 mV of vcm. Released after two cycles it stood at 1.02 V.
RESET_CYCLES = 9
RELEASE = 14050e-9          # rst_n rises in the gap after phi2 of the ninth cycle

SAMPLE_INPUT = 759e-9       # end of phi1, before phi1 falls at 760 ns
SAMPLE_COMPARATOR = 754e-9  # before latch rises at 755 ns
SAMPLE_DECISION = 785e-9    # decision held, before phi2 at 790 ns
SAMPLE_LEVELS = 1500e-9     # DAC element levels, late in phi2


def cycle_starts():
    """Start of each converting cycle, from the first phi1 edge after release."""
    return (RESET_CYCLES + np.arange(CYCLES)) * PERIOD
