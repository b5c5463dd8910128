# ==============================================================================
# open_iref.bias.toml : bias port directions of open_iref.v
# ==============================================================================
[ports]
IREF_SINK = "sink"
