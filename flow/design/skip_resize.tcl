# Pass the global placement on unchanged, with no repair_design.
orfs_write_db $::env(RESULTS_DIR)/3_4_place_resized.odb
exit
