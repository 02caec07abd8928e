"""LAPSE, the latch and pair sizing engine for clocked comparators."""
