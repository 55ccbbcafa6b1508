# The analog controls and fb_clk face the analog blocks, and the register interface faces the host.
proc port_names {patterns} {
    set names {}
    foreach port [get_ports $patterns] { lappend names [get_full_name $port] }
    return $names
}
set_io_pin_constraint -region bottom:* -pin_names [port_names {fb_clk div_p[*] div_ext[*] pfd_rst pump_en gate_en bias_en preset band[*]}]
set_io_pin_constraint -region top:* -pin_names [port_names {ref_clk rst_n reg_addr[*] reg_wdata[*] reg_we reg_rdata[*] lock}]
