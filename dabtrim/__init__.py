"""Stream generation and measurements for the dabtrim benches."""

CARRIER_HZ = 625e3
CLOCK_HZ = 20.48e6
CARRIER_PERIOD = 1 / CARRIER_HZ

# The idle stream beats with the carrier at 0.384 fc, so 13 periods hold a
# whole number of beats.
BEAT_PERIODS = 13

# The idle stream 0101... is a square of two clock cycles.
IDLE_PERIOD = 2 / CLOCK_HZ
