# ==============================================================================
# catalog.toml : catalogue of the QA deck's own case cells
# ==============================================================================
# Entries as in cells/catalog.toml for the cells that make_cases.py and pcell_mirror.py
# draw. Each case expects one judged device (n = 1) unless it plants a fault in the count.

[qa_tail_gated]
ports           = ["A", "A_N", "Y", "Y_N", "VDD", "VSS"]
inputs          = ["A", "A_N"]
outputs         = []
pairs           = [["A", "A_N"]]
bias_inputs     = []
current_outputs = []
bias_current    = {}
tail_na         = 50000
n               = 1
i_ref_na        = 50000

[qa_tail_gated_twin]
ports           = ["A", "A_N", "Y", "Y_N", "VDD", "VSS"]
inputs          = ["A", "A_N"]
outputs         = []
pairs           = [["A", "A_N"]]
bias_inputs     = []
current_outputs = []
bias_current    = {}
tail_na         = 50000
n               = 1
i_ref_na        = 50000

[qa_source_cut]
ports           = ["A", "A_N", "Y", "Y_N", "VDD", "VSS"]
inputs          = ["A", "A_N"]
outputs         = []
pairs           = [["A", "A_N"]]
bias_inputs     = []
current_outputs = []
bias_current    = {}
tail_na         = 50000
n               = 1
i_ref_na        = 50000

[qa_source_cut_twin]
ports           = ["A", "A_N", "Y", "Y_N", "VDD", "VSS"]
inputs          = ["A", "A_N"]
outputs         = []
pairs           = [["A", "A_N"]]
bias_inputs     = []
current_outputs = []
bias_current    = {}
tail_na         = 50000
n               = 1
i_ref_na        = 50000

[qa_no_device]
ports           = ["VDD", "VSS"]
inputs          = []
outputs         = []
pairs           = []
bias_inputs     = []
current_outputs = []
bias_current    = {}
tail_na         = 50000
n               = 1
i_ref_na        = 50000

[qa_loose_gate]
ports           = ["VDD", "VSS"]
inputs          = []
outputs         = []
pairs           = []
bias_inputs     = []
current_outputs = []
bias_current    = {}
tail_na         = 50000
n               = 1
i_ref_na        = 50000

[qa_output_gate]
ports           = ["IOUT", "VDD", "VSS"]
inputs          = []
outputs         = []
pairs           = []
bias_inputs     = []
current_outputs = ["IOUT"]
bias_current    = { IOUT = "source" }
tail_na         = 50000
n               = 1
i_ref_na        = 50000

[qa_output_diode]
ports           = ["IOUT", "VDD", "VSS"]
inputs          = []
outputs         = []
pairs           = []
bias_inputs     = []
current_outputs = ["IOUT"]
bias_current    = { IOUT = "source" }
tail_na         = 50000
n               = 1
i_ref_na        = 50000

[qa_output_twin]
ports           = ["IOUT", "VDD", "VSS"]
inputs          = []
outputs         = []
pairs           = []
bias_inputs     = []
current_outputs = ["IOUT"]
bias_current    = { IOUT = "source" }
tail_na         = 50000
n               = 1
i_ref_na        = 50000

[pcell_mirror_near]
ports           = ["VDD", "VSS"]
inputs          = []
outputs         = []
pairs           = []
bias_inputs     = []
current_outputs = []
bias_current    = {}
tail_na         = 50000
n               = 1
i_ref_na        = 50000

[pcell_mirror_far]
ports           = ["VDD", "VSS"]
inputs          = []
outputs         = []
pairs           = []
bias_inputs     = []
current_outputs = []
bias_current    = {}
tail_na         = 50000
n               = 1
i_ref_na        = 50000
