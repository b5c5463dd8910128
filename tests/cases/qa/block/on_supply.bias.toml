# ==============================================================================
# on_supply.bias.toml : bias port directions of on_supply.v
# ==============================================================================
[ports]
IREF_SINK = "sink"
