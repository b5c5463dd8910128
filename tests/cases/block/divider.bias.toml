# ==============================================================================
# divider.bias.toml : bias port directions of divider.v
# ==============================================================================
# IREF feeds the reference of u_bias, which draws 50 uA out of it
[ports]
IREF = "sink"
