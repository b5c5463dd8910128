# ==============================================================================
# port_sink.bias.toml : bias port directions of port_sink.v
# ==============================================================================
[ports]
IREF_SINK = "sink"
IREF_IN = "sink"
