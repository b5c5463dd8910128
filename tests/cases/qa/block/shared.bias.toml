# ==============================================================================
# shared.bias.toml : bias port directions of shared.v
# ==============================================================================
[ports]
IREF_SINK = "sink"
