# ==============================================================================
# catalog.toml : catalogue of the drawn landing case cell
# ==============================================================================
# Entry as in cells/catalog.toml for land_via1, which conftest.py draws.

[land_via1]
ports           = ["A", "VDD", "VSS"]
inputs          = ["A"]
outputs         = []
pairs           = []
bias_inputs     = []
current_outputs = []
bias_current    = {}
tail_na         = 0
n               = 0
i_ref_na        = 0
