# ==============================================================================
# facing_twin.bias.toml : bias port directions of facing_twin.v
# ==============================================================================
[ports]
IREF_SINK = "sink"
IREF_SINK2 = "sink"
