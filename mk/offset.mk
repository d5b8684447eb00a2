# Slicer offset bench: measurement tests, with the logic's trim search replayed in Icarus

UNIT_TESTS += tests/unit/test_offset_bench.py
