# Antenna repair with margin after global routing

# Repair against ratios 30% below the rule. The detailed routes come out longer
# than the global ones, and every net that still breaks the rule after detailed
# routing costs the flow another pin access and routing pass.
repair_antennas -ratio_margin 30 -iterations 3
check_placement -verbose
