# Deliberate test bug, for tests/test_block_timing.py only
# Writes the keeper's two pins as inout in a copy of the Liberty, as they were
# before the keeper's pins became inputs.
/^  cell (dapper_keeper_1) {/,/^  }/ s/direction : input;/direction : inout;/
