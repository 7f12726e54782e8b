# wake_seq power grid

# Connect every cell to the switched rail
add_global_connection -net {VDDS} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDDS} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name {CORE} -power {VDDS} -ground {VSS}

# Draw met1 follow-pins and met4 straps
# The straps are 8 um apart so that a die of a column slice's width still holds two pairs.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.6} -pitch {8.0} -offset {2.0}
add_pdn_connect -grid {grid} -layers {met1 met4}
