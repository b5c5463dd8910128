# ==============================================================================
# kit_pin.bias.toml : bias port directions of kit_pin.v
# ==============================================================================
[ports]
IREF_SINK = "sink"
