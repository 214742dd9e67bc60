# Deliberate test bug, for tests/test_tap.py only
# Drops the tap's cell from a copy of the Liberty, as the library stood before
# the tap had one.
/^  cell (dapper_tap_1) {/,/^  }/d
