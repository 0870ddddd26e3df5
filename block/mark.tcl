set_dont_touch [get_cells -filter "ref_name =~ entrysync_*"]
