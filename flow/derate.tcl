# layer parasitics of the platform
source $::env(PLATFORM_DIR)/setRC.tcl

# on-chip variation, early and late on cells and nets. write_sdc leaves set_timing_derate out of
# the SDC that each stage hands to the next, so the flow sources this file after every read of it
# (LAYER_PARASITICS_FILE) rather than taking the derate from tx_logic.sdc.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
