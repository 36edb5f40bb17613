read_db $::env(EXPORT_ODB)
write_verilog $::env(EXPORT_NETLIST)
