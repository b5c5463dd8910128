# ==============================================================================
# port_undeclared.bias.toml : bias port directions of port_undeclared.v
# ==============================================================================
[ports]
IREF_SINK = "sink"
