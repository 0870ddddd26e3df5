cut_rows
tapcell -distance 20 -tapcell_master entrysync_tap
