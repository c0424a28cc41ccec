# The single row's clock is routed as a signal net, so no tree is built and nothing is resized.
orfs_write_db $::env(RESULTS_DIR)/4_1_cts.odb
orfs_write_sdc $::env(RESULTS_DIR)/4_cts.sdc
exit
