# Liberty corners of the sequencer, shared by the flow and its bench
# The macro runs from 1.71 to 1.89 V and -40 to 85 C. No Liberty file of the kit
# sits on those edges, so the nearest ones outside them bound the range. At
# 1.60 V these cells are slower at -40 C than at 100 C, and at 1.95 V faster, so
# both corners are cold. Leakage is highest at ff_100C_1v95.

SEQ_LIB_DIR := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib
SEQ_SLOW_LIB := $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
SEQ_FAST_LIB := $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
SEQ_TYPICAL_LIB := $(SEQ_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_LEAKY_LIB := $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
