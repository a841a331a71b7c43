#!/usr/bin/env python3
"""Unknown outputs of the logic from power-up reset, the logic_reset testbench built like logic_bench."""

import sys

from logic_bench import main

if __name__ == "__main__":
    sys.exit(main("logic_reset", "unknown_outputs", "UNKNOWN"))
