# ==============================================================================
# port_source.bias.toml : bias port directions of port_source.v
# ==============================================================================
[ports]
IREF_SINK = "sink"
IREF_IN = "source"
