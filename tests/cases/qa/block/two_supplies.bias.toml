# ==============================================================================
# two_supplies.bias.toml : bias port directions of two_supplies.v
# ==============================================================================
[ports]
IREF_SINK = "sink"
IREF_IN = "source"
