# ==============================================================================
# facing.bias.toml : bias port directions of facing.v
# ==============================================================================
[ports]
IREF_SINK = "sink"
