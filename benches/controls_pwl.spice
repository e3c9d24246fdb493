* control pins through kit buffers, standing in for the sequencer
vrst rst_src 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+80p} 0)
xrst rst_src 0 0 vio vio ring_rst sky130_fd_sc_hd__buf_2
vseed load_src 0 pwl(0 0 {t_load} 0 {t_load+80p} {vdd})
xseed load_src 0 0 vio vio seed_load sky130_fd_sc_hd__buf_2
vsel0 sel0_src 0 {sel0*vdd}
xsel0 sel0_src 0 0 vio vio seed_sel0 sky130_fd_sc_hd__buf_2
vsel1 sel1_src 0 {sel1*vdd}
xsel1 sel1_src 0 0 vio vio seed_sel1 sky130_fd_sc_hd__buf_2
