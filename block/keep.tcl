# The structural instances must survive remove_buffers and repair_timing, so the routed block holds every row
# cell. Connect their supplies first, because global_connect leaves dont_touch instances alone later on.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

foreach inst [get_cells keep_*] {
    set_dont_touch $inst
}
