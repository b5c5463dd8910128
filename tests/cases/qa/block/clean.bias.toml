# ==============================================================================
# clean.bias.toml : bias port directions of clean.v
# ==============================================================================
[ports]
IREF_SINK = "sink"
