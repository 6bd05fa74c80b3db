* MCU logic beside the macro, switching on VDD and VSS from agg_start
* A kit inv_8 swings 1.5 pF of logic load every 400 ns: one edge where the old
* four-inverter chain at 12.5 MHz made ten, with a larger charge in each. The edge
* phase at the sample edge steps by 212.5 ns a conversion.
vagg s_agg 0 pulse(0 {vdd} {agg_start} 200p 200p 399.8n 800n)
xagg_pre s_agg vss vss vdd vdd agg_pre sky130_fd_sc_hd__inv_2
xagg_out agg_pre vss vss vdd vdd agg_out sky130_fd_sc_hd__inv_8
cagg_pre agg_pre vss 20f
cagg_out agg_out vss 1.5p
