# platform_no_tree_buffers.mk    test case of the platform reader: no CTS_BUF_LIST
export FILL_CELLS     = uvr_fill4 uvr_fill1
export TAP_CELL_NAME  = uvr_tap
