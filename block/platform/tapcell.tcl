cut_rows
tapcell -tapcell_master ev_tap_bias -distance 14.4
