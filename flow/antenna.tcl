# Jurtex antenna repair with margin

# Repair the global routes again to half of each antenna ratio
# The detailed router's wires run longer than the global routes, so a repair to the exact ratios
# left violations that sent the whole design back through pin access and detailed routing.
repair_antennas -ratio_margin 50 -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)
check_antennas
