# ==============================================================================
# no_supply.bias.toml : bias port directions of no_supply.v
# ==============================================================================
[ports]
IREF_SINK = "sink"
